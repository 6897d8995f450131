* ==================================================================================================
* benches/lo_buf.sp -- LO buffer: swing, mute feed-through, supply current
* ==================================================================================================
* Circuit, stimulus and figures: the description of the benches, section 6.

.include ../models/ind.lib
.include lib/sources.sp
.include ../cells/lo_buf.spice
.include ../cells/bias.spice

.param flo=24.125e9
vcc     vcc    0 {vcc}
vccb    vccb   0 {vcc}   ; the on copy's supply
vccm    vccm   0 {vcc}   ; the muted copy's supply
vdd     vdd    0 {vdd}
ven_on  en_on  0 {vdd}
ven_off en_off 0 0

* ---- bias: ib_loi into the on copy (through an ammeter), ib_loq into the muted copy --------------
xbias vcc vdd 0 ib1m ib2 ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
vmib  ib1m ib1 0
xtri  ib_repi 0 0 rppd w=1u l=35u
xtrq  ib_repq 0 0 rppd w=1u l=35u
xtd   ib_det  0 0 rppd w=1u l=35u
xtci  ib_cmpi 0 0 rppd w=1u l=19u
xtcq  ib_cmpq 0 0 rppd w=1u l=19u
xpdi  ib_daci ib_daci vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u
xpdq  ib_dacq ib_dacq vdd vdd sg13_lv_pmos w=70u l=1u ng=35 as=23.8p ad=23.8p ps=163.8u pd=163.8u

* ---- lo_buf on -----------------------------------------------------------------------------------
xg1 lp1 ln1 gen_diff amp=0.894 f={flo}
xb1 vccb 0 lp1 ln1 qp1 qn1 en_on ib1 lo_buf
* ---- lo_buf muted --------------------------------------------------------------------------------
xg2 lp2 ln2 gen_diff amp=0.894 f={flo}
xb2 vccm 0 lp2 ln2 qp2 qn2 en_off ib2 lo_buf

* ---- quad-base load: lib/sources.sp's quad_bases (the bench's stand-in for one Gilbert cell) ----
xl1 qp1 qn1 vcc 0 quad_bases
xl2 qp2 qn2 vcc 0 quad_bases

.option method=gear reltol=1e-4
.control
save v(qp1) v(qn1) v(qp2) v(qn2) i(vccb) v(ib1) v(xl1.e1) v(lp1) v(ln1) v(xb1.cp) v(xb1.cn) v(xb1.ce) v(xb1.et) i(vmib)
* figures over 4-5 ns: the sources' DC blocks settle with tau = 0.3 ns
tran 0.5p 5n 0
let vd_on = v(qp1)-v(qn1)
let vd_off = v(qp2)-v(qn2)
let vcb1 = v(xb1.cn)-v(lp1)
let vcb2 = v(xb1.cp)-v(ln1)
let vce_t = v(xb1.ce)-v(xb1.et)
meas tran von_max max vd_on from=4n to=5n
meas tran von_min min vd_on from=4n to=5n
meas tran voff_max max vd_off from=4n to=5n
meas tran voff_min min vd_off from=4n to=5n
meas tran vcb1_max max vcb1 from=4n to=5n
meas tran vcb1_min min vcb1 from=4n to=5n
meas tran vcet_min min vce_t from=4n to=5n
meas tran icc_avg avg i(vccb) from=4n to=5n
meas tran vib avg v(ib1) from=4n to=5n
meas tran iib avg i(vmib) from=4n to=5n
meas tran ve avg v(xl1.e1) from=4n to=5n
let lo_vpp_diff = von_max - von_min
let vpp_off = voff_max - voff_min
let lo_mute_db = 20*log10(vpp_off/lo_vpp_diff)
let icc_lobuf_ma = -icc_avg*1e3
let vib_v = vib
let ib_ua = iib*1e6
let e_quad_v = ve
let pair_vcb_max_v = vcb1_max
let pair_vbc_fwd_max_v = -vcb1_min
let tail_vce_min_v = vcet_min
print lo_vpp_diff lo_mute_db icc_lobuf_ma ib_ua vib_v e_quad_v pair_vcb_max_v pair_vbc_fwd_max_v tail_vce_min_v
.endc
.end
