* stage 1 drain spiral: inductance and Q per side in antiphase, each half alone, self-resonance

Xdut la lb lc vss drain1
Vvss vss 0 0
Vlc lc 0 0
Ia 0 la dc 0 ac 1
Ib 0 lb dc 0 ac 1 180
Rla la 0 1e12
Rlb lb 0 1e12

.control
let f0 = 5.5e9
let w0 = 2*pi*f0

* ANTIPHASE DRIVE, LA SIDE THEN LB SIDE
* Ib pushes -1 A into lb, so the LB side reads -v(lb).
ac lin 1 5.5e9 5.5e9
let ldiff_nh = imag(v(la))/w0*1e9
let qdiff = imag(v(la))/real(v(la))
print ldiff_nh
print qdiff
let ldiff_nh = -imag(v(lb))/w0*1e9
let qdiff = imag(v(lb))/real(v(lb))
print ldiff_nh
print qdiff
ac dec 200 1e9 100e9
meas ac srf_la when vi(la)=0 cross=1
let srf_ghz = srf_la/1e9
print srf_ghz
meas ac srf_lb when vi(lb)=0 cross=1
let srf_ghz = srf_lb/1e9
print srf_ghz

* LA HALF DRIVEN, LB OPEN
alter ib acmag = 0
ac lin 1 5.5e9 5.5e9
let lhalf_nh = imag(v(la))/w0*1e9
print lhalf_nh
ac dec 200 1e9 100e9
meas ac srf_a when vi(la)=0 cross=1
let srf_ghz = srf_a/1e9
print srf_ghz

* LB HALF DRIVEN, LA OPEN
alter ia acmag = 0
alter ib acmag = 1
alter ib acphase = 0
ac lin 1 5.5e9 5.5e9
let lhalf_nh = imag(v(lb))/w0*1e9
print lhalf_nh
ac dec 200 1e9 100e9
meas ac srf_b when vi(lb)=0 cross=1
let srf_ghz = srf_b/1e9
print srf_ghz
.endc
.end
