* SCARF linearity bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* hits of 1 to 100 fC, 5 us apart, smallest first
idet1 0 in pulse(0 {1f/4n} 2u 2n 2n 2n 1)
idet2 0 in pulse(0 {2f/4n} 7u 2n 2n 2n 1)
idet3 0 in pulse(0 {5f/4n} 12u 2n 2n 2n 1)
idet4 0 in pulse(0 {10f/4n} 17u 2n 2n 2n 1)
idet5 0 in pulse(0 {20f/4n} 22u 2n 2n 2n 1)
idet6 0 in pulse(0 {50f/4n} 27u 2n 2n 2n 1)
idet7 0 in pulse(0 {100f/4n} 32u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
save v(out)
tran 0.5n 35u 1.5u 2n

* peak above the baseline just before each hit
echo "# peaks above the baseline, one line a hit" > linearity_peaks.txt
let hit = 0
foreach charge 1 2 5 10 20 50 100
  let t_hit = 2e-6 + hit*5e-6
  let t_base = t_hit - 10e-9
  let t_end = t_hit + 2e-6
  unlet base top
  meas tran base find v(out) at=$&t_base
  meas tran top max v(out) from=$&t_hit to=$&t_end
  let amplitude = top - base
  echo "peak $charge $&amplitude" >> linearity_peaks.txt
  let hit = hit + 1
end
.endc
.end
