* stage 1 input: admittance, reflection and least gate conductance of each half circuit

.include $ROOT/design/ifamp.params.sp
.param iplan = stage1_id

* STAGE 1
Xcore gp gn sp sn dp dn vcas vss stage1_core
Xtp lap sp vss vss xfmr1
Xtn lan sn vss vss xfmr1
XCinp inp gp cap_cmim w={cin_w} l={cin_l}
XCinn inn gn cap_cmim w={cin_w} l={cin_l}
XCbp gp bp cap_cmim w={cb_w} l={cb_l}
XCbn gn bn cap_cmim w={cb_w} l={cb_l}
XRsp bp lap vss rppd w={rs_w} l={rs_l}
XRsn bn lan vss rppd w={rs_w} l={rs_l}
XRbp gp bias vss rppd w={rbias_w} l={rbias_l}
XRbn gn bias vss rppd w={rbias_w} l={rbias_l}

* DRAIN LOAD
* The drain spiral as its model with its tuning MIMs, and for each side a resistor behind the
* interstage capacitor that stands in for the real part of stage 2's input.
Xload dp vdd dn vss inductor3 w={load_w} s={load_s} d={load_d} nr_r={load_nr}
+ la={load_la} lb={load_lb} k={load_k}
+ ra0={load_ra0} ra1={load_ra1} la1={load_la1} ra2={load_ra2} la2={load_la2}
+ rb0={load_rb0} rb1={load_rb1} lb1={load_lb1} rb2={load_rb2} lb2={load_lb2}
+ rc0={load_rc0} rc1={load_rc1} lc1={load_lc1} rc2={load_rc2} lc2={load_lc2}
+ fa={load_fa} fb={load_fb} fc={load_fc} rmetal={rmetal}
XCtunep dp vss cap_cmim w={tune_w} l={tune_l}
XCtunen dn vss cap_cmim w={tune_w} l={tune_l}
Cnextp dp nextp {next_c}
Cnextn dn nextn {next_c}
Rnextp nextp vss {next_r}
Rnextn nextn vss {next_r}

* SUPPLIES
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vcas vcas 0 {vdd}
Vbias bias 0 dc 0.55
Vplan plan 0 {iplan*1e3}

* DIFFERENTIAL SOURCE, 50 OHM EACH SIDE
Vsrcp srcp 0 dc 0 ac 1
Vsrcn srcn 0 dc 0 ac 1 180
Rsrcp srcp inp 50
Rsrcn srcn inn 50

.control
* GATE BIAS
* A DC sweep finds the bias that gives the planned current in each side.
dc vbias 0.3 0.9 0.001
let side_ma = -i(vdd)/2*1e3
meas dc vgate find v(bias) when side_ma=v(plan)
alter vbias dc = $&vgate
op
let id_ma = -i(vdd)/2*1e3
print id_ma
let vx_v = v(xcore.xp)
print vx_v

ac dec 100 100e6 10e9
let ygp = -i(vsrcp)/v(gp)
let ygn = -i(vsrcn)/v(gn)

* LEAST GATE CONDUCTANCE, 0.1 TO 6 GHZ
let regp = real(ygp)*1e3
let regn = real(ygn)*1e3
meas ac re_min_ms min regp from=100e6 to=6e9
print re_min_ms
meas ac re_min_ms min regn from=100e6 to=6e9
print re_min_ms

* REFLECTION AGAINST 50 OHM, 5 TO 6 GHZ
* A linear sweep holds both band edges, where the reflection is greatest.
ac lin 51 5e9 6e9
let yp = -i(vsrcp)/v(inp)
let yn = -i(vsrcn)/v(inn)
let s11p = db((1 - 50*yp)/(1 + 50*yp))
let s11n = db((1 - 50*yn)/(1 + 50*yn))
meas ac s11_max_db max s11p from=5e9 to=6e9
print s11_max_db
meas ac s11_max_db max s11n from=5e9 to=6e9
print s11_max_db

* ADMITTANCE AT THE PINS FOR THE PREDICTION
let yp_re = real(yp)
let yp_im = imag(yp)
let yn_re = real(yn)
let yn_im = imag(yn)
set wr_singlescale
set wr_vecnames
wrdata yin.dat yp_re yp_im yn_re yn_im
.endc
.end
