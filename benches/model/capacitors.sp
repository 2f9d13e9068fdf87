Capacitor array of the preamplifier core, for the model's Cin/Cfb

* The core's capacitors as the netlist holds them, MIM units and extracted wiring, with every net
* but the plates, virtual grounds and outputs on ground (model/capacitors.py writes the array).
* The drawn units alone give 4 at every corner, but the OTA's feedback also sees the wiring in
* parallel with Cin and Cfb, less the couplings to the other side, so the ratio is read as the
* charge into held virtual grounds. What ties a virtual ground to ground or to the OTA's own nodes
* lowers beta only, and the loop bench already holds it.

* differential drive on the plates, virtual grounds held
xplates plate_p plate_n held_p held_n 0 0 preamp_core_array
vplate_p plate_p 0 dc 0 ac 0.5
vplate_n plate_n 0 dc 0 ac -0.5
vheld_p held_p 0 0
vheld_n held_n 0 0

* differential drive on the outputs, virtual grounds held
xoutputs 0 0 back_p back_n out_p out_n preamp_core_array
vout_p out_p 0 dc 0 ac -0.5
vout_n out_n 0 dc 0 ac 0.5
vback_p back_p 0 0
vback_n back_n 0 0

.control
ac lin 1 100k 100k
let omega = 2 * pi * 1e5
* charge into the held virtual grounds, per volt across the plates or the outputs
let c_in = imag(i(vheld_p) - i(vheld_n)) / omega
let c_fb = imag(i(vback_p) - i(vback_n)) / omega
* C of the chopper's current: each plate's own capacitance, the two averaged, and twice the one
* between the plates
let c_plate = -imag(i(vplate_p) - i(vplate_n)) / omega
let cin_ff = 1e15 * c_in
let cfb_ff = 1e15 * c_fb
let plate_ff = 1e15 * c_plate
echo "cin_ff = $&cin_ff"
echo "cfb_ff = $&cfb_ff"
echo "plate_ff = $&plate_ff"
.endc
.end
