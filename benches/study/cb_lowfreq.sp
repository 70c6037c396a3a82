Stage 1 and stage 2 half circuits, input conductance from 0.1 to 10 GHz with the DC block Cb

* CORNER
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32

* STAGE 1 VALUES
.param n1=2 ls1=0.5n kc=1 cb=5p cin=5p rbias=5k
.param rgate1=1.5 rsource1=0.75   $ winding resistances
.param rseries=0                  $ added in series with Cb
.param rdamp=1e9                  $ added across the gate winding

* STAGE 2 VALUES
.param n2=2.5 ls2=0.6n rgate2=1.9 rsource2=0.75

* STAGE 1
vdd1 vdd1 0 {vdd}
vin1 src1 0 dc 0 ac 1
rsrc1 src1 in1 50 temp=16.85   $ 290 K, so that inoise gives the noise factor
cin1 in1 g1 {cin}
rbias1 g1 bias1 {rbias}
vbias1 bias1 0 dc 0.5
cb1 g1 cbx1 {cb}
rseries1 cbx1 la1 {rseries+1u}   $ kept above zero ohm for the baseline
rgate1 la1 lga1 {rgate1}
rdamp1 la1 0 {rdamp}
lgate1 lga1 0 {n1*n1*ls1}
lsource1 0 lsb1 {ls1}
rsource1 lsb1 s1 {rsource1}
kt1 lgate1 lsource1 {kc}
xm1 x1 g1 s1 0 sg13_lv_nmos w=180u l=0.13u ng=60
xm2 d1 vdd1 x1 0 sg13_lv_nmos w=180u l=0.13u ng=60
ldrain1 vdd1 d1 2.4n
rload1 vdd1 d1 250 noisy=0

* STAGE 2
vdd2 vdd2 0 {vdd}
vin2 src2 0 dc 0 ac 1
rsrc2 src2 in2 50
cin2 in2 g2 {cin}
rbias2 g2 bias2 {rbias}
vbias2 bias2 0 dc 0.5
cb2 g2 cbx2 {cb}
rseries2 cbx2 la2 {rseries+1u}
rgate2 la2 lga2 {rgate2}
rdamp2 la2 0 {rdamp}
lgate2 lga2 0 {n2*n2*ls2}
lsource2 0 lsb2 {ls2}
rsource2 lsb2 s2 {rsource2}
kt2 lgate2 lsource2 {kc}
xm3 x2 g2 s2 0 sg13_lv_nmos w=110u l=0.13u ng=44
xm4 d2 vdd2 x2 0 sg13_lv_nmos w=110u l=0.13u ng=44
ldrain2 vdd2 d2 2.5n
rload2 vdd2 d2 250 noisy=0

.control
set noaskquit
let boltzmann = 1.380649e-23

* VARIANTS
* Each column is one run: coupling, series resistor, Cb, bias resistor, damping resistor.
set variants = ( base_k1 base_k07 rser3_k1 rser4_k1 rser5_k1 rser5_k07 rser6_k1 rser6_k07 cb20_k1 cb20_k07 rbias600_k1 rdamp200_k1 )
set kvalues  = ( 1 0.7 1 1 1 0.7 1 0.7 1 0.7 1 1 )
set rseries  = ( 0 0 3 4 5 5 6 6 0 0 0 0 )
set cbvalues = ( 5p 5p 5p 5p 5p 5p 5p 5p 20p 20p 5p 5p )
set rbvalues = ( 5k 5k 5k 5k 5k 5k 5k 5k 5k 5k 600 5k )
set rdvalues = ( 1e9 1e9 1e9 1e9 1e9 1e9 1e9 1e9 1e9 1e9 1e9 200 )

let index = 1
foreach name $variants
  alterparam kc = $kvalues[$&index]
  alterparam rseries = $rseries[$&index]
  alterparam cb = $cbvalues[$&index]
  alterparam rbias = $rbvalues[$&index]
  alterparam rdamp = $rdvalues[$&index]
  reset

  * BIAS
  dc vbias1 0.3 0.8 0.002
  meas dc vgate1 when i(vdd1)=-2.2m
  alter vbias1 dc = $&vgate1
  dc vbias2 0.3 0.8 0.002
  meas dc vgate2 when i(vdd2)=-1.5m
  alter vbias2 dc = $&vgate2
  op
  let {$name}_gm1 = @n.xm1.nsg13_lv_nmos[gm]
  let {$name}_gm2 = @n.xm3.nsg13_lv_nmos[gm]
  print {$name}_gm1 {$name}_gm2

  * ADMITTANCE
  ac dec 200 0.1g 10g
  let w = 2*pi*frequency
  let yin1 = -i(vin1)/v(in1)
  let yin2 = -i(vin2)/v(in2)
  let ygate1 = 1/(1/yin1 - 1/(j(w)*@cin1[capacitance]))
  let ygate2 = 1/(1/yin2 - 1/(j(w)*@cin2[capacitance]))
  let re1 = real(ygate1)
  let re2 = real(ygate2)
  let rein1 = real(yin1)
  let s11 = abs((1 - 50*yin1)/(1 + 50*yin1))
  meas ac {$name}_re1_at_0g1 find re1 at=0.1e9
  meas ac {$name}_re1_at_0g5 find re1 at=0.5e9
  meas ac {$name}_re1_at_1g find re1 at=1e9
  meas ac {$name}_re1_at_2g find re1 at=2e9
  meas ac {$name}_re1_at_5g5 find re1 at=5.5e9
  let im1 = imag(ygate1)
  meas ac {$name}_im1_at_5g5 find im1 at=5.5e9
  meas ac {$name}_re2_at_0g5 find re2 at=0.5e9
  meas ac {$name}_re2_at_5g5 find re2 at=5.5e9
  let {$name}_re1_min = vecmin(re1)
  let {$name}_re2_min = vecmin(re2)
  let {$name}_rein1_min = vecmin(rein1)
  let {$name}_s11_max = vecmax(s11)
  let {$name}_f1_min = vecmin(real(frequency) + 1e12*(re1 gt vecmin(re1)))
  print {$name}_re1_min {$name}_f1_min {$name}_re2_min {$name}_rein1_min {$name}_s11_max
  let {$name}_f1_negative_top = vecmax(real(frequency)*(re1 lt 0))
  let {$name}_f2_negative_top = vecmax(real(frequency)*(re2 lt 0))
  let {$name}_f1_negative_bottom = vecmin(real(frequency) + 1e12*(re1 ge 0))
  print {$name}_f1_negative_bottom {$name}_f1_negative_top {$name}_f2_negative_top
  let s11db = db(s11)
  meas ac s11_band max s11db from=5e9 to=6e9
  let {$name}_s11_band_db = s11_band
  print {$name}_s11_band_db

  * NOISE
  noise v(d1) vin1 lin 3 5e9 6e9
  setplot previous
  let nf = 10*log10(inoise_spectrum^2/(4*boltzmann*290*50))
  let {$name}_nf1_5g5 = nf[1]
  print {$name}_nf1_5g5
  setplot const

  let index = index + 1
end
.endc
.end
