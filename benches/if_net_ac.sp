* ==================================================================================================
* benches/if_net_ac.sp -- if_net's gate networks with the core's gates as load (AC)
* ==================================================================================================
* Outside CI (runs/startup_sens.toml, `make startup-sens`): the numbers of the datasheet of the
* blocks, section 4. The I channel's if_net into the core, biased as in core_cg (bias, lo_buf x2
* with the LO off, core, DACs at code 0, L-match load); the Q channel's pads at 0 V. The I pads
* driven differentially from 50 ohm per leg. Printed: the share of the IF at the gm and aux gates
* at 100 MHz, each branch's time constant (from its -3 dB corner, tau = 1/(2 pi f_c)) and the
* differential input impedance at the pads at 100 MHz.
.include ../cells/bias.spice
.include ../cells/lo_buf.spice
.include ../cells/if_net.spice
.include ../cells/core.spice
.include ../cells/trim_dac.spice
.include ../models/ind.lib
.include lib/sources.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias vcc vdd 0 ib_loi ib_loq ib_repi ib_repq ib_det ib_daci ib_dacq ib_cmpi ib_cmpq bias_ok bias
xtri  ib_repi 0 0 rppd w=1u l=35u
xtrq  ib_repq 0 0 rppd w=1u l=35u
xtci  ib_cmpi 0 0 rppd w=1u l=19u
xtcq  ib_cmpq 0 0 rppd w=1u l=19u
xtd   ib_det 0 0 rppd w=1u l=35u
xglo_i lo_ip lo_in gen_diff amp=0 f=24.125e9 phase=0
xglo_q lo_qp lo_qn gen_diff amp=0 f=24.125e9 phase=-90
xlobi  vcc 0 lo_ip lo_in bi_p bi_n vdd ib_loi lo_buf
xlobq  vcc 0 lo_qp lo_qn bq_p bq_n vdd ib_loq lo_buf

* the I pads from 50 ohm per leg, 1 V differential; the Q pads at 0 V from 50 ohm
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp if_ip 50
rsn sn if_in 50
rqp if_qp 0 50
rqn if_qn 0 50
xifi vcc 0 if_ip if_in gip gin aip ain if_net
xifq vcc 0 if_qp if_qn gqp gqn aqp aqn if_net
xw_gip gip 0 cparasitic c=5f
xw_gin gin 0 cparasitic c=5f
xw_gqp gqp 0 cparasitic c=5f
xw_gqn gqn 0 cparasitic c=5f
xcore vcc 0 gip gin aip ain gqp gqn aqp aqn bi_p bi_n bq_p bq_n eip ein eqp eqn rfp rfn core
xdaci vcc vdd 0 0 0 0 0 0 0 0 eip ein ib_daci trim_dac
xdacq vcc vdd 0 0 0 0 0 0 0 0 eqp eqn ib_dacq trim_dac
xlp rfp vcc 0 outp rf_load_side lval=350p cser=100f
xln rfn vcc 0 outn rf_load_side lval=350p cser=100f

.control
ac dec 100 10k 1G
let hg = abs(v(gip) - v(gin))/abs(v(if_ip) - v(if_in))
let ha = abs(v(aip) - v(ain))/abs(v(if_ip) - v(if_in))
let zin = abs((v(if_ip) - v(if_in))/((v(sp) - v(if_ip))/50))
meas ac gm_share_100m find hg at=100e6
meas ac aux_share_100m find ha at=100e6
meas ac zin_diff_100m find zin at=100e6
meas ac fc_gm when hg=0.7071 rise=1
meas ac fc_aux when ha=0.7071 rise=1
let gm_share_pct = 100*gm_share_100m
let aux_share_pct = 100*aux_share_100m
let tau_gm_ns = 1e9/(2*pi*fc_gm)
let tau_aux_ns = 1e9/(2*pi*fc_aux)
let zin_diff_kohm = zin_diff_100m/1e3
print gm_share_pct aux_share_pct tau_gm_ns tau_aux_ns zin_diff_kohm
.endc
.end
