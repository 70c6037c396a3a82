* stage 1 transformer: port inductances, coupling, Q at 5.5 GHz and self-resonance

Xdut la lb lc vss xfmr1
Vvss vss 0 0
Vlc lc 0 0
Ia 0 la dc 0 ac 1
Ib 0 lb dc 0 ac 0
Rla la 0 1e12
Rlb lb 0 1e12

.control
let f0 = 5.5e9
let w0 = 2*pi*f0

* PORT A DRIVEN, PORT B OPEN
ac lin 1 5.5e9 5.5e9
let la_nh = imag(v(la))/w0*1e9
let qa = imag(v(la))/real(v(la))
let mab = imag(v(lb))/w0
set mutual = "$&mab"
set self_a = "$&la_nh"
print la_nh
print qa
ac dec 200 1e9 100e9
meas ac srf_a when vi(la)=0 cross=1
let srf_ghz = srf_a/1e9
print srf_ghz

* PORT B DRIVEN, PORT A OPEN
alter ia ac = 0
alter ib ac = 1
ac lin 1 5.5e9 5.5e9
let lb_nh = imag(v(lb))/w0*1e9
let qb = imag(v(lb))/real(v(lb))
print lb_nh
print qb
let k = $mutual/sqrt($self_a*lb_nh*1e-18)
print k
ac dec 200 1e9 100e9
meas ac srf_b when vi(lb)=0 cross=1
let srf_ghz = srf_b/1e9
print srf_ghz
.endc
.end
