# Lane bench design notes

## Clock and data stuck at the receiver
The first lane run had no clock edge at the receiver and the sliced data stuck high. vref started from
the operating point, where the clock pad sits at one level, and its filter (about 25 ns in the second
section) had only reached 0.55 V by 45 ns, so both amplifiers saw their inputs far above vref. The
bench now starts both filter nodes near the clock pad's mean by an initial condition, and vref read
0.864 V against a clock pad mean of 0.871 V within the first 40 ns.

## Master DLL not settled at ff
From a start at minimum delay, the master's vpark still moved 38 mV in the last 40 ns of a 300 ns run
at ff. A warm start at mid-range did not help, because the 0.3 ns reset that cleared the detector also
closed the park switch and pulled vpark to vdd. The block step now holds reset low and starts vpark at
the delay line's 1 UI control voltage of the corner, and it fails unless vpark moves under 5 mV over its
last 30 ns. The lock from minimum delay stays with bench/master_dll.sp.

## Deserialiser latency came out negative
The receiver's dividers leave reset about 10 ns into the run, after the first transmitted bits have
reached the sampler, so the received stream starts later than the sent one. The bit comparison searches
negative latencies too, from minus the preamble's end, and a bit outside the received stream counts as
an error.

## Lane runs cut at 40 minutes
A whole transistor lane costs far more than the plan's one CPU second a bit: 9282 circuit equations,
about 60 ms a time point and 5 ps steps, so about 45 CPU minutes at tt for 346 UI. The first complete
runs were stopped by the bench's 40 minute limit and lost every figure. The limit is now 100 minutes,
and the burst's tail was cut to the 17 bits that fill its last byte. The sky130 MOS models carry body
resistor networks (rbodymod 1), which add internal nodes to every device.

## Reset of the serialiser too short
The serialiser needs four clk cycles in reset with clk running, and the first draft released rst 2.5
cycles after the clock started. The bench now releases it on the falling edge after the sixth cycle and
loads the first byte on the next rising edge.
