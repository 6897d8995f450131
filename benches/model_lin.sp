model_lin -- the complex-envelope model's linearity: two-tone IM3, compression, gain and image
* models/iris_upmix.va (build/models/iris_upmix.osdi), one instance a case, each with its own IF
* sources; codes at zero, unmuted, no auto-zero. The IF drives both channels in quadrature as the
* top bench drives them: x_i = a cos(w t), x_q = a cos(w t + 90 deg), so the wanted sideband is
* f_LO + f_IF (positive envelope frequency) and the image f_LO - f_IF (negative).
*   two-tone  200 and 250 MHz, each tone at a per channel (a = the peak differential EMF of a
*             source of the named available power, 100 ohm differential), per tone -40..-5 dBm in
*             5 dB steps: cases t<level>, envelope nodes t<level>_re / t<level>_im
*   one tone  100 MHz, -40..+15 dBm in 1 dB steps: cases s<level> (m for minus, p for plus)
* The envelope is algebraic in the IF (the detector's time constant does not reach A), so the window
* 0..20 ns is steady from its start; 20 ns puts every tone (100, 150, 200, 250, 300 MHz and their
* negatives) on the 50 MHz grid of the window. Fixed 5 ps steps (tmax) keep the piecewise-linear
* reading of the record far under the smallest IM3 read (see iris/model.py).
* iris/model.py reads model_lin.raw and computes oip3_dbm, im3_slope, op1db_dbm, irr_db and cg_db.
* CPU: 2.3-2.5 s a run on one thread (iris/model.py's runs, model only).

* ---- parameters (iris/model.py writes this block from ModelParams; the values below only let the
* ---- deck run on its own)
.param g_i_re=1.0 g_i_im=0.0 g_q_re=0.0 g_q_im=-1.0 k3=-2.0 k5=0.0
.param l0_re=5.0e-3 l0_im=-3.0e-3 d_i_re=0.25e-3 d_i_im=0.0 d_q_re=0.0 d_q_im=0.25e-3
.param w_i0=1 w_i1=2 w_i2=4 w_i3=8 w_i4=16 w_i5=32 w_i6=-64
.param w_q0=1 w_q1=2 w_q2=4 w_q3=8 w_q4=16 w_q5=32 w_q6=-64
.param mute_re=0.01 mute_im=0.0
.param h_i_re=3.0 h_i_im=0.0 h_q_re=0.0 h_q_im=3.0 o_i=2e-3 o_q=-1e-3 tau_det=4e-9
.param c_i=0.0 c_q=0.0 vn_rf=0.0
.param if_ref=0.0894
.option seed=1
* ---- end of parameters

.param vdd=1.2 tau_az=0.5e-9

.model iris_env iris_upmix
+ g_i_re={g_i_re} g_i_im={g_i_im} g_q_re={g_q_re} g_q_im={g_q_im} k3={k3} k5={k5}
+ l0_re={l0_re} l0_im={l0_im} d_i_re={d_i_re} d_i_im={d_i_im} d_q_re={d_q_re} d_q_im={d_q_im}
+ w_i0={w_i0} w_i1={w_i1} w_i2={w_i2} w_i3={w_i3} w_i4={w_i4} w_i5={w_i5} w_i6={w_i6}
+ w_q0={w_q0} w_q1={w_q1} w_q2={w_q2} w_q3={w_q3} w_q4={w_q4} w_q5={w_q5} w_q6={w_q6}
+ mute_re={mute_re} mute_im={mute_im}
+ h_i_re={h_i_re} h_i_im={h_i_im} h_q_re={h_q_re} h_q_im={h_q_im} o_i={o_i} o_q={o_q} tau_det={tau_det}
+ c_i={c_i} c_q={c_q} tau_az={tau_az} vdd={vdd}

* one case: the model with codes at zero, unmuted, no auto-zero; its envelope on a_re, a_im
.subckt env_case xi xq a_re a_im
vz z 0 0
n1 xi 0 xq 0 z z z z z z z z z z z z z z z z a_re a_im det_i det_q cmp_i cmp_q iris_env
.ends env_case

* two tones per channel in quadrature, each of available power dbm (100 ohm differential source)
.subckt if_two xi xq dbm=-30 f1=200e6 f2=250e6
.param amp={sqrt(0.8*pwr(10, dbm/10))}
vi1 xi mi sin(0 {amp} {f1} 0 0 90)
vi2 mi 0 sin(0 {amp} {f2} 0 0 90)
vq1 xq mq sin(0 {amp} {f1} 0 0 180)
vq2 mq 0 sin(0 {amp} {f2} 0 0 180)
.ends if_two

* one tone per channel in quadrature
.subckt if_one xi xq dbm=-30 f=100e6
.param amp={sqrt(0.8*pwr(10, dbm/10))}
vi xi 0 sin(0 {amp} {f} 0 0 90)
vq xq 0 sin(0 {amp} {f} 0 0 180)
.ends if_one

* ---- two-tone cases
xif_tm40 tm40_xi tm40_xq if_two dbm=-40
xenv_tm40 tm40_xi tm40_xq tm40_re tm40_im env_case
xif_tm35 tm35_xi tm35_xq if_two dbm=-35
xenv_tm35 tm35_xi tm35_xq tm35_re tm35_im env_case
xif_tm30 tm30_xi tm30_xq if_two dbm=-30
xenv_tm30 tm30_xi tm30_xq tm30_re tm30_im env_case
xif_tm25 tm25_xi tm25_xq if_two dbm=-25
xenv_tm25 tm25_xi tm25_xq tm25_re tm25_im env_case
xif_tm20 tm20_xi tm20_xq if_two dbm=-20
xenv_tm20 tm20_xi tm20_xq tm20_re tm20_im env_case
xif_tm15 tm15_xi tm15_xq if_two dbm=-15
xenv_tm15 tm15_xi tm15_xq tm15_re tm15_im env_case
xif_tm10 tm10_xi tm10_xq if_two dbm=-10
xenv_tm10 tm10_xi tm10_xq tm10_re tm10_im env_case
xif_tm5 tm5_xi tm5_xq if_two dbm=-5
xenv_tm5 tm5_xi tm5_xq tm5_re tm5_im env_case
* ---- one-tone cases
xif_sm40 sm40_xi sm40_xq if_one dbm=-40
xenv_sm40 sm40_xi sm40_xq sm40_re sm40_im env_case
xif_sm39 sm39_xi sm39_xq if_one dbm=-39
xenv_sm39 sm39_xi sm39_xq sm39_re sm39_im env_case
xif_sm38 sm38_xi sm38_xq if_one dbm=-38
xenv_sm38 sm38_xi sm38_xq sm38_re sm38_im env_case
xif_sm37 sm37_xi sm37_xq if_one dbm=-37
xenv_sm37 sm37_xi sm37_xq sm37_re sm37_im env_case
xif_sm36 sm36_xi sm36_xq if_one dbm=-36
xenv_sm36 sm36_xi sm36_xq sm36_re sm36_im env_case
xif_sm35 sm35_xi sm35_xq if_one dbm=-35
xenv_sm35 sm35_xi sm35_xq sm35_re sm35_im env_case
xif_sm34 sm34_xi sm34_xq if_one dbm=-34
xenv_sm34 sm34_xi sm34_xq sm34_re sm34_im env_case
xif_sm33 sm33_xi sm33_xq if_one dbm=-33
xenv_sm33 sm33_xi sm33_xq sm33_re sm33_im env_case
xif_sm32 sm32_xi sm32_xq if_one dbm=-32
xenv_sm32 sm32_xi sm32_xq sm32_re sm32_im env_case
xif_sm31 sm31_xi sm31_xq if_one dbm=-31
xenv_sm31 sm31_xi sm31_xq sm31_re sm31_im env_case
xif_sm30 sm30_xi sm30_xq if_one dbm=-30
xenv_sm30 sm30_xi sm30_xq sm30_re sm30_im env_case
xif_sm29 sm29_xi sm29_xq if_one dbm=-29
xenv_sm29 sm29_xi sm29_xq sm29_re sm29_im env_case
xif_sm28 sm28_xi sm28_xq if_one dbm=-28
xenv_sm28 sm28_xi sm28_xq sm28_re sm28_im env_case
xif_sm27 sm27_xi sm27_xq if_one dbm=-27
xenv_sm27 sm27_xi sm27_xq sm27_re sm27_im env_case
xif_sm26 sm26_xi sm26_xq if_one dbm=-26
xenv_sm26 sm26_xi sm26_xq sm26_re sm26_im env_case
xif_sm25 sm25_xi sm25_xq if_one dbm=-25
xenv_sm25 sm25_xi sm25_xq sm25_re sm25_im env_case
xif_sm24 sm24_xi sm24_xq if_one dbm=-24
xenv_sm24 sm24_xi sm24_xq sm24_re sm24_im env_case
xif_sm23 sm23_xi sm23_xq if_one dbm=-23
xenv_sm23 sm23_xi sm23_xq sm23_re sm23_im env_case
xif_sm22 sm22_xi sm22_xq if_one dbm=-22
xenv_sm22 sm22_xi sm22_xq sm22_re sm22_im env_case
xif_sm21 sm21_xi sm21_xq if_one dbm=-21
xenv_sm21 sm21_xi sm21_xq sm21_re sm21_im env_case
xif_sm20 sm20_xi sm20_xq if_one dbm=-20
xenv_sm20 sm20_xi sm20_xq sm20_re sm20_im env_case
xif_sm19 sm19_xi sm19_xq if_one dbm=-19
xenv_sm19 sm19_xi sm19_xq sm19_re sm19_im env_case
xif_sm18 sm18_xi sm18_xq if_one dbm=-18
xenv_sm18 sm18_xi sm18_xq sm18_re sm18_im env_case
xif_sm17 sm17_xi sm17_xq if_one dbm=-17
xenv_sm17 sm17_xi sm17_xq sm17_re sm17_im env_case
xif_sm16 sm16_xi sm16_xq if_one dbm=-16
xenv_sm16 sm16_xi sm16_xq sm16_re sm16_im env_case
xif_sm15 sm15_xi sm15_xq if_one dbm=-15
xenv_sm15 sm15_xi sm15_xq sm15_re sm15_im env_case
xif_sm14 sm14_xi sm14_xq if_one dbm=-14
xenv_sm14 sm14_xi sm14_xq sm14_re sm14_im env_case
xif_sm13 sm13_xi sm13_xq if_one dbm=-13
xenv_sm13 sm13_xi sm13_xq sm13_re sm13_im env_case
xif_sm12 sm12_xi sm12_xq if_one dbm=-12
xenv_sm12 sm12_xi sm12_xq sm12_re sm12_im env_case
xif_sm11 sm11_xi sm11_xq if_one dbm=-11
xenv_sm11 sm11_xi sm11_xq sm11_re sm11_im env_case
xif_sm10 sm10_xi sm10_xq if_one dbm=-10
xenv_sm10 sm10_xi sm10_xq sm10_re sm10_im env_case
xif_sm9 sm9_xi sm9_xq if_one dbm=-9
xenv_sm9 sm9_xi sm9_xq sm9_re sm9_im env_case
xif_sm8 sm8_xi sm8_xq if_one dbm=-8
xenv_sm8 sm8_xi sm8_xq sm8_re sm8_im env_case
xif_sm7 sm7_xi sm7_xq if_one dbm=-7
xenv_sm7 sm7_xi sm7_xq sm7_re sm7_im env_case
xif_sm6 sm6_xi sm6_xq if_one dbm=-6
xenv_sm6 sm6_xi sm6_xq sm6_re sm6_im env_case
xif_sm5 sm5_xi sm5_xq if_one dbm=-5
xenv_sm5 sm5_xi sm5_xq sm5_re sm5_im env_case
xif_sm4 sm4_xi sm4_xq if_one dbm=-4
xenv_sm4 sm4_xi sm4_xq sm4_re sm4_im env_case
xif_sm3 sm3_xi sm3_xq if_one dbm=-3
xenv_sm3 sm3_xi sm3_xq sm3_re sm3_im env_case
xif_sm2 sm2_xi sm2_xq if_one dbm=-2
xenv_sm2 sm2_xi sm2_xq sm2_re sm2_im env_case
xif_sm1 sm1_xi sm1_xq if_one dbm=-1
xenv_sm1 sm1_xi sm1_xq sm1_re sm1_im env_case
xif_sp0 sp0_xi sp0_xq if_one dbm=0
xenv_sp0 sp0_xi sp0_xq sp0_re sp0_im env_case
xif_sp1 sp1_xi sp1_xq if_one dbm=1
xenv_sp1 sp1_xi sp1_xq sp1_re sp1_im env_case
xif_sp2 sp2_xi sp2_xq if_one dbm=2
xenv_sp2 sp2_xi sp2_xq sp2_re sp2_im env_case
xif_sp3 sp3_xi sp3_xq if_one dbm=3
xenv_sp3 sp3_xi sp3_xq sp3_re sp3_im env_case
xif_sp4 sp4_xi sp4_xq if_one dbm=4
xenv_sp4 sp4_xi sp4_xq sp4_re sp4_im env_case
xif_sp5 sp5_xi sp5_xq if_one dbm=5
xenv_sp5 sp5_xi sp5_xq sp5_re sp5_im env_case
xif_sp6 sp6_xi sp6_xq if_one dbm=6
xenv_sp6 sp6_xi sp6_xq sp6_re sp6_im env_case
xif_sp7 sp7_xi sp7_xq if_one dbm=7
xenv_sp7 sp7_xi sp7_xq sp7_re sp7_im env_case
xif_sp8 sp8_xi sp8_xq if_one dbm=8
xenv_sp8 sp8_xi sp8_xq sp8_re sp8_im env_case
xif_sp9 sp9_xi sp9_xq if_one dbm=9
xenv_sp9 sp9_xi sp9_xq sp9_re sp9_im env_case
xif_sp10 sp10_xi sp10_xq if_one dbm=10
xenv_sp10 sp10_xi sp10_xq sp10_re sp10_im env_case
xif_sp11 sp11_xi sp11_xq if_one dbm=11
xenv_sp11 sp11_xi sp11_xq sp11_re sp11_im env_case
xif_sp12 sp12_xi sp12_xq if_one dbm=12
xenv_sp12 sp12_xi sp12_xq sp12_re sp12_im env_case
xif_sp13 sp13_xi sp13_xq if_one dbm=13
xenv_sp13 sp13_xi sp13_xq sp13_re sp13_im env_case
xif_sp14 sp14_xi sp14_xq if_one dbm=14
xenv_sp14 sp14_xi sp14_xq sp14_re sp14_im env_case
xif_sp15 sp15_xi sp15_xq if_one dbm=15
xenv_sp15 sp15_xi sp15_xq sp15_re sp15_im env_case

.control
pre_osdi $ROOT/build/models/iris_upmix.osdi
save v(tm40_re) v(tm40_im) v(tm35_re) v(tm35_im) v(tm30_re) v(tm30_im) v(tm25_re) v(tm25_im)
+ v(tm20_re) v(tm20_im) v(tm15_re) v(tm15_im) v(tm10_re) v(tm10_im) v(tm5_re) v(tm5_im) v(sm40_re)
+ v(sm40_im) v(sm39_re) v(sm39_im) v(sm38_re) v(sm38_im) v(sm37_re) v(sm37_im) v(sm36_re)
+ v(sm36_im) v(sm35_re) v(sm35_im) v(sm34_re) v(sm34_im) v(sm33_re) v(sm33_im) v(sm32_re)
+ v(sm32_im) v(sm31_re) v(sm31_im) v(sm30_re) v(sm30_im) v(sm29_re) v(sm29_im) v(sm28_re)
+ v(sm28_im) v(sm27_re) v(sm27_im) v(sm26_re) v(sm26_im) v(sm25_re) v(sm25_im) v(sm24_re)
+ v(sm24_im) v(sm23_re) v(sm23_im) v(sm22_re) v(sm22_im) v(sm21_re) v(sm21_im) v(sm20_re)
+ v(sm20_im) v(sm19_re) v(sm19_im) v(sm18_re) v(sm18_im) v(sm17_re) v(sm17_im) v(sm16_re)
+ v(sm16_im) v(sm15_re) v(sm15_im) v(sm14_re) v(sm14_im) v(sm13_re) v(sm13_im) v(sm12_re)
+ v(sm12_im) v(sm11_re) v(sm11_im) v(sm10_re) v(sm10_im) v(sm9_re) v(sm9_im) v(sm8_re) v(sm8_im)
+ v(sm7_re) v(sm7_im) v(sm6_re) v(sm6_im) v(sm5_re) v(sm5_im) v(sm4_re) v(sm4_im) v(sm3_re)
+ v(sm3_im) v(sm2_re) v(sm2_im) v(sm1_re) v(sm1_im) v(sp0_re) v(sp0_im) v(sp1_re) v(sp1_im)
+ v(sp2_re) v(sp2_im) v(sp3_re) v(sp3_im) v(sp4_re) v(sp4_im) v(sp5_re) v(sp5_im) v(sp6_re)
+ v(sp6_im) v(sp7_re) v(sp7_im) v(sp8_re) v(sp8_im) v(sp9_re) v(sp9_im) v(sp10_re) v(sp10_im)
+ v(sp11_re) v(sp11_im) v(sp12_re) v(sp12_im) v(sp13_re) v(sp13_im) v(sp14_re) v(sp14_im)
+ v(sp15_re) v(sp15_im)
tran 5p 20n 0 5p
write model_lin.raw
print length(time)
.endc
.end
