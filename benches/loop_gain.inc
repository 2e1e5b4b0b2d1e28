* SCARF loop gain probe

* The deck puts vprobe in the loop, feedback side on its positive node, iprobe into that
* node, and a sense source from probe_amp to the amplifier side.
.control

* voltage injection
alterparam probe_v=1
alterparam probe_i=0
reset
ac dec 20 1k 10g
let amp_v = v(probe_amp)

* current injection
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 1k 10g
let probe_current = i(vprobe)

* return ratio from the two runs
let return_v = -ac1.amp_v/(ac1.amp_v + 1)
let return_i = probe_current/(1 - probe_current)
let loop_gain = (return_v*return_i - 1)/(return_v + return_i + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*ph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1k
let phase_margin_deg = 180 + crossover_deg
echo "phase_margin_deg = $&phase_margin_deg"

* loop gain magnitude in the signal band
let loop_mag = mag(loop_gain)
meas ac loop_gain_2mhz find loop_mag at=2meg
echo "loop_gain_2mhz = $&loop_gain_2mhz"
.endc
