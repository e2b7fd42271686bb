sampler testbench: retiming at 1.6 gb/s and the lock side comparison

vsupply vdd 0 {vdd}

* clk rises at 312.5 ps + n x 625 ps, so bit n is centred on rising edge n
vclock clock_source 0 pulse(0 {vdd} 292.5p 40p 40p 272.5p 625p)
rclock clock_source clk 50

* complementary data from the line's output buffers, transitions on the clk falling edges
vdatap datap_source 0 pwl(0 {vdd} 605p {vdd} 645p 0 1855p 0 1895p {vdd} 2480p {vdd}
+ 2520p 0 3105p 0 3145p {vdd} 4980p {vdd} 5020p 0 5605p 0
+ 5645p {vdd} 7480p {vdd} 7520p 0 8730p 0 8770p {vdd} 9980p {vdd}
+ 10020p 0 11230p 0 11270p {vdd} 11855p {vdd} 11895p 0 12480p 0
+ 12520p {vdd} 13105p {vdd} 13145p 0 13730p 0 13770p {vdd} 14355p {vdd}
+ 14395p 0 14980p 0 15020p {vdd} 19355p {vdd} 19395p 0 23105p 0
+ 23145p {vdd} 23730p {vdd} 23770p 0 26855p 0 26895p {vdd} 28105p {vdd}
+ 28145p 0)
vdatan datan_source 0 pwl(0 0 605p 0 645p {vdd} 1855p {vdd} 1895p 0 2480p 0
+ 2520p {vdd} 3105p {vdd} 3145p 0 4980p 0 5020p {vdd} 5605p {vdd}
+ 5645p 0 7480p 0 7520p {vdd} 8730p {vdd} 8770p 0 9980p 0
+ 10020p {vdd} 11230p {vdd} 11270p 0 11855p 0 11895p {vdd} 12480p {vdd}
+ 12520p 0 13105p 0 13145p {vdd} 13730p {vdd} 13770p 0 14355p 0
+ 14395p {vdd} 14980p {vdd} 15020p 0 19355p 0 19395p {vdd} 23105p {vdd}
+ 23145p 0 23730p 0 23770p {vdd} 26855p {vdd} 26895p 0 28105p 0
+ 28145p {vdd})
rdatap datap_source inp 200
rdatan datan_source inn 200

xsampler inp inn clk q vdd 0 sampler
xnext q clk next vdd 0 tspc_dff
cnext next 0 2f

* lock side comparison, vctl 20 mV either side of vpark at mid-rail, on a 100 mhz word clock
vword word_source 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rword word_source clk_word 200
vcontrol control_source 0 pwl(0 0.92 10n 0.92 10.1n 0.88 20n 0.88 20.1n 0.92 30n 0.92 30.1n 0.88 50n 0.88 50.1n 0.92 70n 0.92 70.1n 0.88)
rcontrol control_source vctl 1k
ccontrol vctl 0 200f
vpark park_source 0 0.9
rpark park_source vpark 1k
cpark vpark 0 200f
xside vctl vpark clk_word lock_side vdd 0 sampler_core
cside lock_side 0 5f

.tran 5p 90n

.control
run
let half = v(vdd)[0]/2
let ui = 625p
compose sent values 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
let bits = 48
meas tran first_edge when v(clk)=$&half rise=1 > /dev/null

* q read at the next rising edge, where the first deserialiser flop takes it
let misses = 0
let edge = 1
while edge le bits - 2
  let read_time = first_edge + (edge + 1)*ui
  meas tran level find v(q) at=$&read_time > /dev/null
  let misses = misses + ((level gt half) ne sent[edge])
  let edge = edge + 1
end
let sampler_ok = (misses = 0)

* resolve time over every decision that moves q
let slowest_rise = 0
let slowest_fall = 0
let count = 1
while count le 9
  meas tran decision when v(q)=$&half rise=$&count > /dev/null
  let delay = decision - first_edge - ui*floor((decision - first_edge)/ui)
  if delay > slowest_rise
    let slowest_rise = delay
  end
  let count = count + 1
end
let count = 1
while count le 10
  meas tran decision when v(q)=$&half fall=$&count > /dev/null
  let delay = decision - first_edge - ui*floor((decision - first_edge)/ui)
  if delay > slowest_fall
    let slowest_fall = delay
  end
  let count = count + 1
end
let resolve_rise_ps = slowest_rise/1p
let resolve_fall_ps = slowest_fall/1p
let resolve_time_ps = max(slowest_rise, slowest_fall)/1p

* lock_side read just before each following word clock edge
compose expected values 1 0 1 0 0 1 1 0
let side_misses = 0
let word_edge = 0
while word_edge le 7
  let read_time = word_edge*10n + 9.5n
  meas tran level find v(lock_side) at=$&read_time > /dev/null
  let side_misses = side_misses + ((level gt half) ne expected[word_edge])
  let word_edge = word_edge + 1
end
let cmp_ok = (side_misses = 0)

echo resolve_time_ps = $&resolve_time_ps
echo resolve_rise_ps = $&resolve_rise_ps
echo resolve_fall_ps = $&resolve_fall_ps
echo sampler_ok = $&sampler_ok
echo cmp_ok = $&cmp_ok
.endc

.end
