* stage 1 core: gm, Cgs, fT, drain current and cascode node per side at the planned current

.include $ROOT/design/ifamp.params.sp
.param iplan = stage1_id
.param sense = 1k

Xdut gp gn sp sn dp dn vcas vss stage1_core

* SUPPLIES
Vvss vss 0 0
Vsp sp 0 0
Vsn sn 0 0
Vdp dp 0 {vdd}
Vdn dn 0 {vdd}
Vcas vcas 0 {vdd}

* GATE BIAS
* A DC sweep of each gate finds the voltage that gives the planned drain current, and the
* gate source is then set to it. This avoids a servo loop, which failed to converge at ss_hot.
Hp mp 0 Vdp {sense}
Hn mn 0 Vdn {sense}
Vref nref 0 {-iplan*sense}

* DIFFERENTIAL DRIVE
* The gates are driven in antiphase, so the shared vss ring and cascode gate bridge carry no
* signal current. Every figure below is taken per volt of its own gate, which keeps the sign.
Vgp gp 0 dc 0.55 ac 1
Vgn gn 0 dc 0.55 ac -1

.control
dc vgp 0.2 1.0 0.001
meas dc vbp find v(gp) when v(mp)=v(nref)
set bias_p = "$&vbp"
dc vgn 0.2 1.0 0.001
meas dc vbn find v(gn) when v(mn)=v(nref)
set bias_n = "$&vbn"
alter vgp dc = $bias_p
alter vgn dc = $bias_n
op
let vx_v = v(xdut.xp)
print vx_v
let vx_v = v(xdut.xn)
print vx_v
let id_ma = -i(vdp)*1e3
print id_ma
let id_error_pct = (id_ma/(-v(nref)) - 1)*100
print id_error_pct
let id_ma = -i(vdn)*1e3
print id_ma
let id_error_pct = (id_ma/(-v(nref)) - 1)*100
print id_error_pct
ac dec 40 100e6 200e9
let w0 = 2*pi*real(frequency[0])
let ygp = i(vgp)/v(gp)
let ygn = i(vgn)/v(gn)
let ysp = i(vsp)/v(gp)
let ysn = i(vsn)/v(gn)
let ydp = i(vdp)/v(gp)
let ydn = i(vdn)/v(gn)

* DRIVE PHASE
let source_deg = cph(i(vsp)[0])*180/pi
print source_deg
let source_deg = cph(i(vsn)[0])*180/pi
print source_deg

* M1 transconductance from the source current, core transconductance at the cascode drain
let gm_ms = real(ysp[0])*1e3
print gm_ms
let gm_ms = real(ysn[0])*1e3
print gm_ms
let gm_out_ms = -real(ydp[0])*1e3
print gm_out_ms
let gm_out_ms = -real(ydn[0])*1e3
print gm_out_ms

* GATE CAPACITANCES
* Cgs is read from the source current, as the source winding sees it. In the extracted core the
* gate wiring resistance takes gm Cgg Rg off it, which the input admittance sees as well.
let cgs_ff = imag(ysp[0])/w0*1e15
print cgs_ff
let cgs_ff = imag(ysn[0])/w0*1e15
print cgs_ff
let cgg_ff = -imag(ygp[0])/w0*1e15
print cgg_ff
let cgg_ff = -imag(ygn[0])/w0*1e15
print cgg_ff

* UNITY CURRENT GAIN, DRAIN SHORTED
let hp = abs(i(vdp)/i(vgp))
let hn = abs(i(vdn)/i(vgn))
meas ac ftp when hp=1
meas ac ftn when hn=1
let ft_ghz = ftp/1e9
print ft_ghz
let ft_ghz = ftn/1e9
print ft_ghz
.endc
.end
