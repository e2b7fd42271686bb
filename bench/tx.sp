tx lane transmitter bench
.include spice/tx_ser.sp
.include spice/clk_drv.sp

* supplies
vdd vdd 0 {vdd}
vddser vddser 0 {vdd}
vdddrv vdddrv 0 {vdd}
vddclk vddclk 0 {vdd}
vddres vddres 0 {vdd}
vddterm vddterm 0 {vdd}
ven en 0 {vdd}

* clock, rising edges centred at 15 ps + n * 625 ps
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p 282.5p 625p)
rclk clksrc clk 50

* flop as a divider by two
xdiv tdiv clk tq vdd 0 tspc_dff
xpdiv tdiv tq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiv tdiv tq 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cdiv tq 0 3f

* driver resistance with the pad held at vdd/2
xpullup vddres vddres pup vddres 0 tx_drv
vpup pup 0 {vdd/2}
xpulldown 0 vddres pdn vddres 0 tx_drv
vpdn pdn 0 {vdd/2}

* reset falls on the clk falling edge at 2827.5 ps, so the first load is the rising edge at 3140 ps
vrst rstsrc 0 pwl(0 {vdd} 2802.5p {vdd} 2852.5p 0)
rrst rstsrc rst 1k

* bytes a5 3c c3 96 0f 71, each changing halfway between two loads
vbyte0 bsrc0 0 pwl(0 {vdd} 5615p {vdd} 5665p 0 10615p 0 10665p {vdd} 15615p {vdd} 15665p 0 20615p 0 20665p {vdd} 25615p {vdd} 25665p {vdd})
rbyte0 bsrc0 byte0 1k
vbyte1 bsrc1 0 pwl(0 0 5615p 0 5665p 0 10615p 0 10665p {vdd} 15615p {vdd} 15665p {vdd} 20615p {vdd} 20665p {vdd} 25615p {vdd} 25665p 0)
rbyte1 bsrc1 byte1 1k
vbyte2 bsrc2 0 pwl(0 {vdd} 5615p {vdd} 5665p {vdd} 10615p {vdd} 10665p 0 15615p 0 15665p {vdd} 20615p {vdd} 20665p {vdd} 25615p {vdd} 25665p 0)
rbyte2 bsrc2 byte2 1k
vbyte3 bsrc3 0 pwl(0 0 5615p 0 5665p {vdd} 10615p {vdd} 10665p 0 15615p 0 15665p 0 20615p 0 20665p {vdd} 25615p {vdd} 25665p 0)
rbyte3 bsrc3 byte3 1k
vbyte4 bsrc4 0 pwl(0 0 5615p 0 5665p {vdd} 10615p {vdd} 10665p 0 15615p 0 15665p {vdd} 20615p {vdd} 20665p 0 25615p 0 25665p {vdd})
rbyte4 bsrc4 byte4 1k
vbyte5 bsrc5 0 pwl(0 {vdd} 5615p {vdd} 5665p {vdd} 10615p {vdd} 10665p 0 15615p 0 15665p 0 20615p 0 20665p 0 25615p 0 25665p {vdd})
rbyte5 bsrc5 byte5 1k
vbyte6 bsrc6 0 pwl(0 0 5615p 0 5665p 0 10615p 0 10665p {vdd} 15615p {vdd} 15665p 0 20615p 0 20665p 0 25615p 0 25665p {vdd})
rbyte6 bsrc6 byte6 1k
vbyte7 bsrc7 0 pwl(0 {vdd} 5615p {vdd} 5665p 0 10615p 0 10665p {vdd} 15615p {vdd} 15665p {vdd} 20615p {vdd} 20665p 0 25615p 0 25665p 0)
rbyte7 bsrc7 byte7 1k

* serialiser and drivers
xser byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk rst en sout clk_byte clk_word vddser 0 tx_ser
cbyte clk_byte 0 10f
cword clk_word 0 10f
xdata sout en dpad vdddrv 0 tx_drv
xclock clk en cpad vddclk 0 clk_drv

* pad capacitance and 50 ohm thevenin terminations
cdpad dpad 0 200f
rdup dpad vddterm 100
rddn dpad 0 100
ccpad cpad 0 200f
rcup cpad vddterm 100
rcdn cpad 0 100

.tran 1p 34n

.control
run
let vth = v(vdd)[0]/2
let ui = 625p

* divider
let nt = length(time)
let above = v(tq) gt vth
let window = (time gt 2n) * (time lt 12n)
let edges = (above[1,nt-1] - above[0,nt-2]) gt 0.5
let inwindow = window[1,nt-1]
let divrises = mean(edges * inwindow) * (nt - 1)
meas tran divhigh max v(tq) from=2n to=12n
meas tran divlow min v(tq) from=2n to=12n
let toggle = 0
let divperiod = 0
if divrises ge 7
  meas tran divfirst when v(tq)=vth rise=1 from=2n
  meas tran divlast when v(tq)=vth rise=7 from=2n
  let divperiod = (divlast - divfirst)/6
  if (abs(divperiod - 2*ui) lt 0.01*2*ui) & (divhigh gt 0.9*2*vth) & (divlow lt 0.1*2*vth)
    let toggle = 1
  end
  let tfrom = divfirst - ui
  meas tran divclkr when v(clk)=vth rise=1 from=$&tfrom
  meas tran divclkf when v(clk)=vth rise=1 from=$&divfirst
  meas tran divfall when v(tq)=vth fall=1 from=$&divfirst
  let clkqrise = (divfirst - divclkr)/1p
  let clkqfall = (divfall - divclkf)/1p
end
let divperiodps = divperiod/1p
echo "tspc_toggle_ok = $&toggle"
echo "tspc_div_period_ps = $&divperiodps"
if toggle = 1
  echo "tspc_clk_q_rise_ps = $&clkqrise"
  echo "tspc_clk_q_fall_ps = $&clkqfall"
end

* driver resistance
meas tran ipullup find i(vpup) at=30n
meas tran ipulldown find i(vpdn) at=30n
let rup = vth/abs(ipullup)
let rdn = vth/abs(ipulldown)
let mismatch = 200*abs(rup - rdn)/(rup + rdn)
echo "drv_pullup_ohm = $&rup"
echo "drv_pulldown_ohm = $&rdn"
echo "drv_mismatch_pct = $&mismatch"

* clock at the pad, counted before any measure that rests on it
let cabove = v(cpad) gt vth
let cwindow = (time gt 3.2n) * (time lt 33n)
let cedges = (cabove[1,nt-1] - cabove[0,nt-2]) gt 0.5
let cinwindow = cwindow[1,nt-1]
let clkrises = mean(cedges * cinwindow) * (nt - 1)
let clkperiod = 29.8n/(clkrises + 1e-3)
if clkrises ge 41
  meas tran clkfirst when v(cpad)=vth rise=1 from=3.24n
  meas tran clklast when v(cpad)=vth rise=41 from=3.24n
  let clkperiod = (clklast - clkfirst)/40
  meas tran clkfall when v(cpad)=vth fall=1 from=$&clkfirst
  let clkhighps = (clkfall - clkfirst)/1p
end
let clkperiodps = clkperiod/1p
echo "clk_pad_period_ps = $&clkperiodps"

* bits at the data pad, sampled half a period after each clock pad rising edge
compose sent values 1 0 1 0 0 1 0 1 0 0 1 1 1 1 0 0 1 1 0 0 0 0 1 1 1 0 0 1 0 1 1 0 0 0 0 0 1 1 1 1 0 1 1 1 0 0 0 1
let bitsok = 0
if clkrises ge 41
  let bitsok = 1
  let k = 0
  while k lt 48
    let tsample = clkfirst + k*ui + ui/2
    meas tran level find v(dpad) at=$&tsample
    if (level gt vth) ne sent[k]
      let bitsok = 0
    end
    let k = k + 1
  end
  echo "clk_pad_high_ps = $&clkhighps"
end
echo "tx_bits_ok = $&bitsok"

* launch skew, data pad edge against the clock pad edge of the same clk edge
if bitsok = 1
  let skewrise = 0
  let skewfall = 0
  let nrise = 0
  let nfall = 0
  let outrise = 0
  let outfall = 0
  let k = 1
  while k lt 48
    if sent[k] ne sent[k-1]
      let tstart = clkfirst + k*ui - ui/3
      meas tran tclock when v(cpad)=vth rise=1 from=$&tstart
      meas tran tdata when v(dpad)=vth cross=1 from=$&tstart
      let tstart = clkfirst + k*ui - 2*ui/3 - 0.2*ui
      meas tran tclk when v(clk)=vth rise=1 from=$&tstart
      meas tran tsout when v(sout)=vth cross=1 from=$&tclk
      if sent[k] = 1
        let skewrise = skewrise + tdata - tclock
        let outrise = outrise + tsout - tclk
        let nrise = nrise + 1
      else
        let skewfall = skewfall + tdata - tclock
        let outfall = outfall + tsout - tclk
        let nfall = nfall + 1
      end
    end
    let k = k + 1
  end
  let skewriseps = skewrise/nrise/1p
  let skewfallps = skewfall/nfall/1p
  let skewps = abs(skewrise + skewfall)/(nrise + nfall)/1p
  let outriseps = outrise/nrise/1p
  let outfallps = outfall/nfall/1p
  echo "launch_skew_ps = $&skewps"
  echo "launch_skew_rise_ps = $&skewriseps"
  echo "launch_skew_fall_ps = $&skewfallps"
  echo "ser_clk_sout_rise_ps = $&outriseps"
  echo "ser_clk_sout_fall_ps = $&outfallps"
end

* supply currents over four byte periods
meas tran iser avg i(vddser) from=8.14n to=28.14n
meas tran idrv avg i(vdddrv) from=8.14n to=28.14n
meas tran iclk avg i(vddclk) from=8.14n to=28.14n
let iserma = abs(iser)/1m
let idrvma = abs(idrv)/1m
let iclkma = abs(iclk)/1m
echo "ser_supply_ma = $&iserma"
echo "drv_supply_ma = $&idrvma"
echo "clk_drv_supply_ma = $&iclkma"
.endc
.end
