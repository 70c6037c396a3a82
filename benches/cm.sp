* stage 1: common-mode stability of the stage1 cell

.include $ROOT/design/ifamp.params.sp
.param iplan = stage1_id

* The extraction holds a few unlabelled nets that meet only capacitors. A 1 Tohm shunt on every
* node gives them a DC path, so the operating point needs no fallback.
.options rshunt=1e12

* STAGE 1
* Both bias pins share one source, and the cascode gates sit at the supply, as in the yin bench.
Xdut inp inn bias bias dp dn vdd vdd vss stage1

* COMMON-MODE SOURCE
* One source drives both input pins in phase through 50 ohm each, 25 ohm to the common mode.
Vsrc src 0 dc 0 ac 1
Rsrcp src inp 50
Rsrcn src inn 50

* COMMON-MODE LOAD
* Each drain meets 50 ohm behind a DC block, and both resistors share one source, 25 ohm to the
* common mode. The block is 1 uF because a 1 F block left the AC solution ill-conditioned, with
* steps of 0.01 in mu between neighbouring points.
Cportp dp portp 1u
Cportn dn portn 1u
Rportp portp load 50
Rportn portn load 50
Vload load 0 dc 0 ac 0

* SUPPLIES
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vbias bias 0 dc 0.55
Vplan plan 0 {iplan*1e3}

.control
* GATE BIAS
dc vbias 0.3 0.9 0.001
let side_ma = -i(vdd)/2*1e3
meas dc vgate find v(bias) when side_ma=v(plan)
alter vbias dc = $&vgate
op
let id_ma = -i(vdd)/2*1e3
print id_ma

* COMMON-MODE TWO-PORT, 0.1 TO 20 GHZ
* One run drives the input and one the output, each with the other port terminated. Each side's
* current is taken from the drop across its own 50 ohm, so the post script forms the common mode
* from the pins as it forms the differential mode of the yin bench. The sweep steps 10 MHz, and the
* post script refuses a coarser one. The spirals' Q stays below 16, so a dip from a spiral's resonance
* above 1 GHz is at least 60 MHz wide and holds several points.
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 1991 100e6 20e9
let vinp_re = real(v(inp))
let vinp_im = imag(v(inp))
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let voutp_re = real(v(dp))
let voutp_im = imag(v(dp))
let voutn_re = real(v(dn))
let voutn_im = imag(v(dn))
let iinp_re = real((v(src) - v(inp))/50)
let iinp_im = imag((v(src) - v(inp))/50)
let iinn_re = real((v(src) - v(inn))/50)
let iinn_im = imag((v(src) - v(inn))/50)
let ioutp_re = real((v(load) - v(portp))/50)
let ioutp_im = imag((v(load) - v(portp))/50)
let ioutn_re = real((v(load) - v(portn))/50)
let ioutn_im = imag((v(load) - v(portn))/50)
wrdata forward.dat vinp_re vinp_im vinn_re vinn_im voutp_re voutp_im voutn_re voutn_im iinp_re iinp_im iinn_re iinn_im ioutp_re ioutp_im ioutn_re ioutn_im
alter @vsrc[acmag] = 0
alter @vload[acmag] = 1
ac lin 1991 100e6 20e9
let vinp_re = real(v(inp))
let vinp_im = imag(v(inp))
let vinn_re = real(v(inn))
let vinn_im = imag(v(inn))
let voutp_re = real(v(dp))
let voutp_im = imag(v(dp))
let voutn_re = real(v(dn))
let voutn_im = imag(v(dn))
let iinp_re = real((v(src) - v(inp))/50)
let iinp_im = imag((v(src) - v(inp))/50)
let iinn_re = real((v(src) - v(inn))/50)
let iinn_im = imag((v(src) - v(inn))/50)
let ioutp_re = real((v(load) - v(portp))/50)
let ioutp_im = imag((v(load) - v(portp))/50)
let ioutn_re = real((v(load) - v(portn))/50)
let ioutn_im = imag((v(load) - v(portn))/50)
wrdata reverse.dat vinp_re vinp_im vinn_re vinn_im voutp_re voutp_im voutn_re voutn_im iinp_re iinp_im iinn_re iinn_im ioutp_re ioutp_im ioutn_re ioutn_im
.endc
.end
