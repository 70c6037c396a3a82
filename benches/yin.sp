* stage 1: input admittance, reflection, gain and stability of the stage1 cell

.include $ROOT/design/ifamp.params.sp
.param iplan = stage1_id

* The extraction holds a few unlabelled nets that meet only capacitors. A 1 Tohm shunt on every
* node gives them a DC path, so the operating point needs no fallback.
.options rshunt=1e12

* STAGE 1
* The cell holds both half circuits with their transformers and input networks, and the drain
* spiral. Both bias pins share one source, and the cascode gates sit at the supply.
Xdut inp inn bias bias dp dn vdd vdd vss stage1

* STAGE 2 STAND-IN
* A resistor behind the interstage capacitor on each drain stands in for the real part of stage 2's
* input. The two-port runs open it by shrinking the capacitor.
Cnextp dp nextp {next_c}
Cnextn dn nextn {next_c}
Rnextp nextp vss {next_r}
Rnextn nextn vss {next_r}

* OUTPUT PORT
* 50 ohm on each drain behind a block that the two-port runs set to 1 F and that is open otherwise.
Cportp dp portp 1e-30
Cportn dn portn 1e-30
Rportp portp loadp 50
Rportn portn loadn 50
Vloadp loadp 0 dc 0 ac 0
Vloadn loadn 0 dc 0 ac 0 180

* INPUT MIM ALONE
* The same cap_cmim as in the cell, driven by itself, gives the current through the input MIM.
XCref cref 0 cap_cmim w={cin_w} l={cin_l}
Vcref cref 0 dc 0 ac 1

* SUPPLIES
Vvss vss 0 0
Vdd vdd 0 {vdd}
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
let vx_v = v(xdut.xp)
print vx_v

* LEAST GATE CONDUCTANCE, 0.1 TO 6 GHZ
* The current through the input MIM over the gate voltage, so the MIM is left out as in the
* general form.
ac dec 100 100e6 10e9
let ycin = -i(vcref)
let ygp = (v(inp) - v(xdut.gp))*ycin/v(xdut.gp)
let ygn = (v(inn) - v(xdut.gn))*ycin/v(xdut.gn)
let regp = real(ygp)*1e3
let regn = real(ygn)*1e3
meas ac re_min_ms min regp from=100e6 to=6e9
print re_min_ms
meas ac re_min_ms min regn from=100e6 to=6e9
print re_min_ms

* REFLECTION AGAINST 50 OHM AND GAIN, 5 TO 6 GHZ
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
let gain = db((v(dp) - v(dn))/(v(inp) - v(inn)))
meas ac gain_min_db min gain from=5e9 to=6e9
print gain_min_db

* ADMITTANCE AT THE PINS FOR THE PREDICTION, AND THE GAIN
set wr_singlescale
set wr_vecnames
let yp_re = real(yp)
let yp_im = imag(yp)
let yn_re = real(yn)
let yn_im = imag(yn)
wrdata yin.dat yp_re yp_im yn_re yn_im
let vinp_re = real(v(inp))
let vinp_im = imag(v(inp))
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let vdp_re = real(v(dp))
let vdp_im = imag(v(dp))
let vdn_re = real(v(dn))
let vdn_im = imag(v(dn))
wrdata gain.dat vinp_re vinp_im vinn_re vinn_im vdp_re vdp_im vdn_re vdn_im

* TWO-PORT, 0.1 TO 20 GHZ
* The stand-in is opened and each drain gets its 50 ohm port. One run drives the input and one
* the output, each with the other port terminated, and the post script takes mu from both.
option numdgt=12
alter cnextp = 1e-30
alter cnextn = 1e-30
alter cportp = 1
alter cportn = 1
ac lin 399 100e6 20e9
let vinp_re = real(v(inp))
let vinp_im = imag(v(inp))
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let voutp_re = real(v(dp))
let voutp_im = imag(v(dp))
let voutn_re = real(v(dn))
let voutn_im = imag(v(dn))
let iinp_re = real(-i(vsrcp))
let iinp_im = imag(-i(vsrcp))
let iinn_re = real(-i(vsrcn))
let iinn_im = imag(-i(vsrcn))
let ioutp_re = real(-i(vloadp))
let ioutp_im = imag(-i(vloadp))
let ioutn_re = real(-i(vloadn))
let ioutn_im = imag(-i(vloadn))
wrdata forward.dat vinp_re vinp_im vinn_re vinn_im voutp_re voutp_im voutn_re voutn_im iinp_re iinp_im iinn_re iinn_im ioutp_re ioutp_im ioutn_re ioutn_im
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @vloadp[acmag] = 1
alter @vloadn[acmag] = 1
ac lin 399 100e6 20e9
let vinp_re = real(v(inp))
let vinp_im = imag(v(inp))
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let voutp_re = real(v(dp))
let voutp_im = imag(v(dp))
let voutn_re = real(v(dn))
let voutn_im = imag(v(dn))
let iinp_re = real(-i(vsrcp))
let iinp_im = imag(-i(vsrcp))
let iinn_re = real(-i(vsrcn))
let iinn_im = imag(-i(vsrcn))
let ioutp_re = real(-i(vloadp))
let ioutp_im = imag(-i(vloadp))
let ioutn_re = real(-i(vloadn))
let ioutn_im = imag(-i(vloadn))
wrdata reverse.dat vinp_re vinp_im vinn_re vinn_im voutp_re voutp_im voutn_re voutn_im iinp_re iinp_im iinn_re iinn_im ioutp_re ioutp_im ioutn_re ioutn_im
.endc
.end
