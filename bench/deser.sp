deser testbench: sampler and deserialiser on a prbs7 pattern at 1.6 gb/s
.include spice/deser.sp

vsupply vdd 0 {vdd}

* clock and reset
* clk rises at 312.5 ps + n x 625 ps, so bit n is centred on rising edge n
vclock clock_source 0 pulse(0 {vdd} 292.5p 40p 40p 272.5p 625p)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rreset reset_source rst 1k

* data from the line's output buffers, transitions on the clk falling edges
vdatap datap_source 0 pwl(0 0 605p 0 645p {vdd} 1855p {vdd} 1895p 0 2480p 0
+ 2520p {vdd} 3105p {vdd} 3145p 0 3730p 0 3770p {vdd} 4980p {vdd}
+ 5020p 0 5605p 0 5645p {vdd} 8105p {vdd} 8145p 0 8730p 0
+ 8770p {vdd} 9980p {vdd} 10020p 0 11855p 0 11895p {vdd} 13105p {vdd}
+ 13145p 0 13730p 0 13770p {vdd} 14355p {vdd} 14395p 0 15605p 0
+ 15645p {vdd} 16230p {vdd} 16270p 0 16855p 0 16895p {vdd} 18730p {vdd}
+ 18770p 0 19355p 0 19395p {vdd} 21230p {vdd} 21270p 0 22480p 0
+ 22520p {vdd} 23730p {vdd} 23770p 0 24980p 0 25020p {vdd} 25605p {vdd}
+ 25645p 0 26230p 0 26270p {vdd} 26855p {vdd} 26895p 0 27480p 0
+ 27520p {vdd} 28105p {vdd} 28145p 0 28730p 0 28770p {vdd} 33105p {vdd}
+ 33145p 0 36855p 0 36895p {vdd} 37480p {vdd} 37520p 0 40605p 0
+ 40645p {vdd} 41855p {vdd} 41895p 0 44355p 0 44395p {vdd} 44980p {vdd}
+ 45020p 0 45605p 0 45645p {vdd} 46230p {vdd} 46270p 0 48105p 0
+ 48145p {vdd} 50605p {vdd} 50645p 0 51855p 0 51895p {vdd} 52480p {vdd}
+ 52520p 0 54355p 0 54395p {vdd} 54980p {vdd} 55020p 0 55605p 0
+ 55645p {vdd} 56855p {vdd} 56895p 0 58105p 0 58145p {vdd} 59980p {vdd}
+ 60020p 0 60605p 0 60645p {vdd} 61230p {vdd} 61270p 0 61855p 0
+ 61895p {vdd})
vdatan datan_source 0 pwl(0 {vdd} 605p {vdd} 645p 0 1855p 0 1895p {vdd} 2480p {vdd}
+ 2520p 0 3105p 0 3145p {vdd} 3730p {vdd} 3770p 0 4980p 0
+ 5020p {vdd} 5605p {vdd} 5645p 0 8105p 0 8145p {vdd} 8730p {vdd}
+ 8770p 0 9980p 0 10020p {vdd} 11855p {vdd} 11895p 0 13105p 0
+ 13145p {vdd} 13730p {vdd} 13770p 0 14355p 0 14395p {vdd} 15605p {vdd}
+ 15645p 0 16230p 0 16270p {vdd} 16855p {vdd} 16895p 0 18730p 0
+ 18770p {vdd} 19355p {vdd} 19395p 0 21230p 0 21270p {vdd} 22480p {vdd}
+ 22520p 0 23730p 0 23770p {vdd} 24980p {vdd} 25020p 0 25605p 0
+ 25645p {vdd} 26230p {vdd} 26270p 0 26855p 0 26895p {vdd} 27480p {vdd}
+ 27520p 0 28105p 0 28145p {vdd} 28730p {vdd} 28770p 0 33105p 0
+ 33145p {vdd} 36855p {vdd} 36895p 0 37480p 0 37520p {vdd} 40605p {vdd}
+ 40645p 0 41855p 0 41895p {vdd} 44355p {vdd} 44395p 0 44980p 0
+ 45020p {vdd} 45605p {vdd} 45645p 0 46230p 0 46270p {vdd} 48105p {vdd}
+ 48145p 0 50605p 0 50645p {vdd} 51855p {vdd} 51895p 0 52480p 0
+ 52520p {vdd} 54355p {vdd} 54395p 0 54980p 0 55020p {vdd} 55605p {vdd}
+ 55645p 0 56855p 0 56895p {vdd} 58105p {vdd} 58145p 0 59980p 0
+ 60020p {vdd} 60605p {vdd} 60645p 0 61230p 0 61270p {vdd} 61855p {vdd}
+ 61895p 0)
rdatap datap_source inp 200
rdatan datan_source inn 200

xsampler inp inn clk din vdd 0 sampler
xdeser din clk rst byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_byte clk_word vdd 0 deser

* logic inputs and clock routes
cbyte0 byte0 0 3f
cbyte1 byte1 0 3f
cbyte2 byte2 0 3f
cbyte3 byte3 0 3f
cbyte4 byte4 0 3f
cbyte5 byte5 0 3f
cbyte6 byte6 0 3f
cbyte7 byte7 0 3f
cclock_byte clk_byte 0 20f
cclock_word clk_word 0 20f

.tran 5p 63.5n

.control
run
let half = v(vdd)[0]/2
let ui = 625p
compose sent values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
let bits = 100
let tstop = 63.5n

* measured clk edge and shift-register clock to q
meas tran first_edge when v(clk)=$&half rise=1 > /dev/null
meas tran reset_fall when v(rst)=$&half fall=1 > /dev/null
let slowest = 0
let fastest = ui
let k = 1
while k le 12
  meas tran shift_edge when v(xdeser.shift3)=$&half cross=$&k td=$&reset_fall > /dev/null
  let shift_delay = shift_edge - first_edge - ui*floor((shift_edge - first_edge)/ui)
  if shift_delay > slowest
    let slowest = shift_delay
  end
  if shift_delay < fastest
    let fastest = shift_delay
  end
  let k = k + 1
end

* bytes read half a byte clock after each capture from reset on, for latencies of 7 to 10 bits
* latency counts clk rising edges from the one sampling byte7's bit to the last one before the capture
compose misses values 0 0 0 0
let captures = 0
let setup = ui
let hold = ui
let capture_count = 1
meas tran first_capture when v(clk_byte)=$&half rise=1 td=$&reset_fall > /dev/null
let capture_total = floor((tstop - 3n - first_capture)/(8*ui)) + 1
while capture_count le capture_total
  meas tran capture when v(clk_byte)=$&half rise=$&capture_count td=$&reset_fall > /dev/null
  let settled = capture + 4*ui
  let last_edge = floor((capture - first_edge)/ui)
  let setup_here = capture - first_edge - last_edge*ui - slowest
  let hold_here = first_edge + (last_edge + 1)*ui + fastest - capture
  if setup_here < setup
    let setup = setup_here
  end
  if hold_here < hold
    let hold = hold_here
  end
  meas tran level0 find v(byte0) at=$&settled > /dev/null
  meas tran level1 find v(byte1) at=$&settled > /dev/null
  meas tran level2 find v(byte2) at=$&settled > /dev/null
  meas tran level3 find v(byte3) at=$&settled > /dev/null
  meas tran level4 find v(byte4) at=$&settled > /dev/null
  meas tran level5 find v(byte5) at=$&settled > /dev/null
  meas tran level6 find v(byte6) at=$&settled > /dev/null
  meas tran level7 find v(byte7) at=$&settled > /dev/null
  if last_edge - 10 ge 0 & last_edge le bits - 1
    let captures = captures + 1
    let latency = 7
    while latency le 10
      let first_bit = last_edge - latency
      let misses[latency - 7] = misses[latency - 7] + ((level0 gt half) ne sent[first_bit + 7])
      let misses[latency - 7] = misses[latency - 7] + ((level1 gt half) ne sent[first_bit + 6])
      let misses[latency - 7] = misses[latency - 7] + ((level2 gt half) ne sent[first_bit + 5])
      let misses[latency - 7] = misses[latency - 7] + ((level3 gt half) ne sent[first_bit + 4])
      let misses[latency - 7] = misses[latency - 7] + ((level4 gt half) ne sent[first_bit + 3])
      let misses[latency - 7] = misses[latency - 7] + ((level5 gt half) ne sent[first_bit + 2])
      let misses[latency - 7] = misses[latency - 7] + ((level6 gt half) ne sent[first_bit + 1])
      let misses[latency - 7] = misses[latency - 7] + ((level7 gt half) ne sent[first_bit + 0])
      let latency = latency + 1
    end
  end
  let capture_count = capture_count + 1
end

let latency_bits = -1
let latency = 7
while latency le 10
  if misses[latency - 7] = 0
    let latency_bits = latency
  end
  let latency = latency + 1
end

* divider phase after reset
meas tran word_rise when v(clk_word)=$&half rise=1 td=$&reset_fall > /dev/null
let reset_to_byte_edges = floor((first_capture - first_edge)/ui) - ceil((reset_fall - first_edge)/ui) + 1
meas tran word_last when v(clk_word)=$&half rise=3 td=$&reset_fall > /dev/null
meas tran byte_last when v(clk_byte)=$&half rise=5 td=$&reset_fall > /dev/null
let word_to_byte_ps = abs(word_rise - first_capture)/1p
let word_period_ui = (word_last - word_rise)/(2*ui)
let word_last_to_byte_ps = abs(word_last - byte_last)/1p

let deser_ok = (latency_bits = 8) & (captures ge 8) & (abs(word_period_ui - 16) lt 0.1)
let capture_setup_ps = setup/1p
let capture_hold_ps = hold/1p
echo deser_ok = $&deser_ok
echo latency_bits = $&latency_bits
echo bytes_checked = $&captures
echo capture_setup_ps = $&capture_setup_ps
echo capture_hold_ps = $&capture_hold_ps
echo reset_to_byte_edges = $&reset_to_byte_edges
echo word_to_byte_ps = $&word_to_byte_ps
echo word_period_ui = $&word_period_ui
echo word_last_to_byte_ps = $&word_last_to_byte_ps
.endc

.end
