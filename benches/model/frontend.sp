Front end for the model: delta-VBE at the sense lines, their source resistance and their noise

Vdd VDD 0 {vdd}
Xbias VDD 0 ibn_pre ibn_osh ibn_flt iref_fe vcm_pre vcm_out bias
Xmirror VDD 0 iref_fe f1 f8 mirror
Xpnp E1 E8 0 pnp_pair

* the other consumers' diodes
Xlpre ibn_pre ibn_pre VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlosh ibn_osh ibn_osh VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlflt ibn_flt ibn_flt VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* force and sense wiring as in the whole-channel fixture
Rf1 f1 E1 50
Cf1 f1 0 1p
Rf8 f8 E8 50
Cf8 f8 0 1p
Rs1 E1 S1 100
Cs1 S1 0 1p
Rs8 E8 S8 100
Cs8 S8 0 1p

* test currents drawn from the sense lines, for their source resistance
.param iload1=0 iload8=0
Iload1 S1 0 dc {iload1} ac 1
Iload8 S8 0 dc {iload8}

* The default tolerances left a few microvolts of scatter in delta-VBE from one temperature to the
* next, 0.015 K after the fit.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
op
let dvbe = v(s8) - v(s1)
let dvbe_uv = 1e6 * dvbe
echo "dvbe_uv = $&dvbe_uv"
set dvbe = "$&dvbe"
set s1 = "$&v(s1)"
set s8 = "$&v(s8)"
alter iload1 dc = 100n
op
set s1_loaded = "$&v(s1)"
alter iload1 dc = 0
alter iload8 dc = 100n
op
set s8_loaded = "$&v(s8)"
alter iload8 dc = 0
noise v(s8, s1) iload1 dec 10 0.1 1g
setplot previous
wrdata frontend_noise.txt onoise_spectrum
let dvbe_v = $dvbe
let r_sense1_ohm = ($s1 - $s1_loaded) / 100n
let r_sense8_ohm = ($s8 - $s8_loaded) / 100n
echo "dvbe_v = $&dvbe_v"
echo "r_sense1_ohm = $&r_sense1_ohm"
echo "r_sense8_ohm = $&r_sense8_ohm"
.endc
.end
