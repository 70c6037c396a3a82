Stage 1 half circuit, input reflection with the source and tap leads of the transformer

* CORNER
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* STAGE 1 VALUES
.param n1=2 ls1=0.5n kc=1 cb=5p cin=5p rbias=5k
.param rgate1=1.5 rsource1=0.75   $ winding resistances
.param lsourcelead=1f ltaplead=1f   $ 1 fH stands for no lead

* STAGE 1
vdd1 vdd1 0 {vdd}
vin1 in1 0 dc 0 ac 1
cin1 in1 g1 {cin}
rbias1 g1 bias1 {rbias}
vbias1 bias1 0 dc 0.5
cb1 g1 la1 {cb}
rgate1 la1 lga1 {rgate1}
lgate1 lga1 lc1 {n1*n1*ls1}
lsource1 lc1 lsb1 {ls1}
rsource1 lsb1 lb1 {rsource1}
kt1 lgate1 lsource1 {kc}
lsourcelead1 lb1 s1 {lsourcelead}
ltaplead1 lc1 0 {ltaplead}
xm1 x1 g1 s1 0 sg13_lv_nmos w=180u l=0.13u ng=60
xm2 d1 vdd1 x1 0 sg13_lv_nmos w=180u l=0.13u ng=60
ldrain1 vdd1 d1 2.4n
rload1 vdd1 d1 250

.control
set noaskquit

* LEAD INDUCTANCE
* Partial self inductance of a straight bar (Grover), TopMetal2 100 um long, 8 um wide, 3 um thick.
let length = 100e-6
let width = 8e-6
let thickness = 3e-6
let lead_grover = 2e-7*length*(ln(2*length/(width + thickness)) + 0.5 + 0.2235*(width + thickness)/length)
print lead_grover

* VARIANTS
* Each column is one run: coupling, source lead, tap lead.
set variants = ( none_k1 source80_k1 tap80_k1 both80_k1 bothgrover_k1 none_k07 both80_k07 bothgrover_k07 )
set kvalues  = ( 1 1 1 1 1 0.7 0.7 0.7 )
set sources  = ( 1f 80p 1f 80p $&lead_grover 1f 80p $&lead_grover )
set taps     = ( 1f 1f 80p 80p $&lead_grover 1f 80p $&lead_grover )
set references = ( 1 0 0 0 0 1 0 0 )   $ run without leads, the reference for the shift

let index = 1
foreach name $variants
  alterparam kc = $kvalues[$&index]
  alterparam lsourcelead = $sources[$&index]
  alterparam ltaplead = $taps[$&index]
  reset

  * BIAS
  dc vbias1 0.3 0.8 0.002
  meas dc vgate1 when i(vdd1)=-2.2m
  alter vbias1 dc = $&vgate1
  op

  * REFLECTION
  ac lin 11 5g 6g
  let yin = -i(vin1)/v(in1)
  let ygate = 1/(1/yin - 1/(j(2*pi*frequency)*@cin1[capacitance]))
  let gamma = (1 - 50*yin)/(1 + 50*yin)
  let s11db = db(gamma)
  let {$name}_s11_max_db = vecmax(s11db)
  let {$name}_s11_5g5_db = s11db[5]
  let {$name}_re_ygate_5g5 = real(ygate[5])
  let {$name}_im_ygate_5g5 = imag(ygate[5])
  print {$name}_s11_max_db {$name}_s11_5g5_db {$name}_re_ygate_5g5 {$name}_im_ygate_5g5

  if $references[$&index] eq 1
    set reference = $curplot
  end
  let {$name}_gamma_shift_max = vecmax(abs(gamma - {$reference}.gamma))
  let {$name}_ygate_shift_5g5 = abs(ygate[5] - {$reference}.ygate[5])
  print {$name}_gamma_shift_max {$name}_ygate_shift_5g5
  setplot const

  let index = index + 1
end
.endc
.end
