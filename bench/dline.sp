dline delay, range, pulse width and rise-fall difference over the pump's reach
.include spice/dline.sp
.param tpark=1n upon=0 downon=0 vsweep=0.9 vparkset=0.9

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* pattern source and cmos driver
vpattern pattern 0 pwl(0 0 1.25n 0 1.27n {vdd} 1.875n {vdd} 1.895n 0 4.375n 0 4.395n {vdd} 8.125n {vdd} 8.145n 0 8.75n 0 8.77n {vdd} 11.25n {vdd} 11.27n 0 16.25n 0 16.27n {vdd} 21.25n {vdd} 21.27n 0)
rsource pattern source 50
xdrivep drive source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdriven drive source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xampp in drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xampn in drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

* park voltage
* The line's floor follows vpark, so vpark is found first as the vctl at which the line gives
* exactly 1.5 UI with vpark equal to vctl, as the master DLL holds it, and is then fed to the line
* through the routing resistance of the shared net.
vparkref parkref 0 {vparkset}
rparkline parkref vparkline 2k

xline in vctl en out outb data datab middle middleb icp vparkline vdd 0 dline

* sampler and detector inputs
* out and outb see the sampler's first input inverters, data and datab the detector's first data
* inverters, middle and middleb the detector's arming and edge gates.
xoutp outload out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xoutn outload out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xoutbp outbload outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xoutbn outbload outb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdatap dataload data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatan dataload data 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdatabp databload datab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatabn databload datab 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmiddlep vdd middle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xmiddlen 0 middle 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xmiddlebp vdd middleb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xmiddlebn 0 middleb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

* charge pump on vctl
* The pump's park switch sets vctl to the sweep value, and with park released and Up or Down held
* it drives vctl to its own limits.
vup up 0 {upon * vdd}
vdown down 0 {downon * vdd}
vparkin parkin 0 pwl(0 {vdd} {tpark} {vdd} {tpark + 20p} 0)
vsweep vpark 0 {vsweep}
vicp icppump icp 0
xpump up down up down icppump parkin vpark vctl vdd 0 cp

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvalue = "$&supply"
setplot const
let vsup = $supplyvalue
let half = vsup / 2
set halfvalue = "$&half"
let ui = 625e-12
let parkdelay = 1.5 * ui
let cloop = 520e-15

* park search
* Bisection on vctl = vpark with the park switch held, on the tail pulses that the sweep measures.
* Far below park the line may be slower than the tail's 8 UI, so the output levels at the tail's
* rising edge and 3 UI after each of its edges are read first, and only a line that has switched
* by then is timed.
let bounds = vector(2)
let bounds[0] = 0.4
let bounds[1] = vsup
alterparam tpark = 1
let n = 0
while n lt 13
  let mid = (bounds[0] + bounds[1]) / 2
  set midvalue = "$&mid"
  alterparam vsweep = $midvalue
  alterparam vparkset = $midvalue
  reset
  tran 10p 26.25n 0 10p
  meas tran inrise when v(in)=$halfvalue rise=4
  meas tran infall when v(in)=$halfvalue fall=4
  set latevalue = "$&inrise"
  meas tran startlevel find v(out) at=$latevalue
  let late = inrise + 3 * ui
  set latevalue = "$&late"
  meas tran riselevel find v(out) at=$latevalue
  let late = infall + 3 * ui
  set latevalue = "$&late"
  meas tran falllevel find v(out) at=$latevalue
  let slow = 1
  if startlevel lt half & riselevel gt half & falllevel lt half
    meas tran pr trig v(in) val=$halfvalue rise=4 targ v(out) val=$halfvalue rise=1 td=16.25n
    meas tran pf trig v(in) val=$halfvalue fall=4 targ v(out) val=$halfvalue fall=1 td=21.25n
    if (pr + pf) / 2 le parkdelay
      let slow = 0
    end
  end
  if slow
    let bounds[0] = mid
  else
    let bounds[1] = mid
  end
  destroy
  setplot const
  let n = n + 1
end
setplot const
let vparkline = (bounds[0] + bounds[1]) / 2
if vparkline lt 0.401 | vparkline gt vsup - 0.001
  echo "error: the park search ended at its bound, the line gives no 1.5 ui with vctl = vpark"
end
set parkvalue = "$&vparkline"
alterparam vparkset = $parkvalue
echo "vpark_v = $&vparkline"

* park point
* Delay and Dhalf at vctl = vpark from the tail pulses, as in the sweep, set the detector's
* window around park.
let parking = vector(2)
alterparam vsweep = $parkvalue
reset
tran 10p 26.25n 0 10p
meas tran parkrise trig v(in) val=$halfvalue rise=4 targ v(out) val=$halfvalue rise=1 td=16.25n
meas tran parkfall trig v(in) val=$halfvalue fall=4 targ v(out) val=$halfvalue fall=1 td=21.25n
meas tran halfrise trig v(middle) val=$halfvalue rise=1 td=16.25n targ v(data) val=$halfvalue rise=1 td=16.25n
meas tran halffall trig v(middle) val=$halfvalue fall=1 td=21.25n targ v(data) val=$halfvalue fall=1 td=21.25n
let parking[0] = (parkrise + parkfall) / 2
let parking[1] = (halfrise + halffall) / 2
destroy
setplot const
let park = parking[0]
let hpark = parking[1]
let windowlow = park - hpark
let windowhigh = windowlow + ui
let parkui = park / ui
let dhalfui = hpark / ui
echo "park_ui = $&parkui"
echo "dhalf_park_ui = $&dhalfui"
alterparam tpark = 1n

* pump limits
let limits = vector(4)
alterparam vsweep = $halfvalue
alterparam upon = 1
reset
tran 100p 150n 0 100p
meas tran vhigh find v(vctl) at=150n
meas tran vhighearly find v(vctl) at=100n
let limits[0] = vhigh
let limits[1] = vhighearly
destroy
alterparam upon = 0
alterparam downon = 1
reset
tran 100p 150n 0 100p
meas tran vlow find v(vctl) at=150n
meas tran vlowearly find v(vctl) at=100n
let limits[2] = vlow
let limits[3] = vlowearly
destroy
setplot const
let vhigh = limits[0]
let vlow = limits[2]
echo "vctl_pump_high_v = $&vhigh"
echo "vctl_pump_low_v = $&vlow"
let creep = abs(limits[0] - limits[1]) + abs(limits[2] - limits[3])
echo "vctl_pump_creep_v = $&creep"
alterparam downon = 0
alterparam tpark = 1

let points = 31
let vstep = (vhigh - vlow) / (points - 1)
let control = vlow + vector(points) * vstep
let delay = vector(points) * 0
let skew = vector(points) * 0
let dhalf = vector(points) * 0
let width = vector(points) * 0
let icurrent = vector(points) * 0
let alignment = vector(points) * 0

* sweep
let k = 0
while k < points
  let cv = control[k]
  set cvalue = "$&cv"
  alterparam vsweep = $cvalue
  reset
  tran 10p 26.25n 0 10p
  meas tran dr trig v(in) val=$halfvalue rise=4 targ v(out) val=$halfvalue rise=1 td=16.25n
  meas tran df trig v(in) val=$halfvalue fall=4 targ v(out) val=$halfvalue fall=1 td=21.25n
  meas tran hr trig v(middle) val=$halfvalue rise=1 td=16.25n targ v(data) val=$halfvalue rise=1 td=16.25n
  meas tran hf trig v(middle) val=$halfvalue fall=1 td=21.25n targ v(data) val=$halfvalue fall=1 td=21.25n
  meas tran odr trig v(out) val=$halfvalue rise=1 td=16.25n targ v(data) val=$halfvalue rise=1 td=16.25n
  meas tran odf trig v(out) val=$halfvalue fall=1 td=21.25n targ v(data) val=$halfvalue fall=1 td=21.25n
  meas tran obr trig v(out) val=$halfvalue rise=1 td=16.25n targ v(outb) val=$halfvalue fall=1 td=16.25n
  meas tran obf trig v(out) val=$halfvalue fall=1 td=21.25n targ v(outb) val=$halfvalue rise=1 td=21.25n
* A line far past its reach can lose the isolated pulses and every edge after them, so these four
* measures may find nothing and start from zero, which scores the pulse as lost.
  let tr1 = 0
  let tf1 = 0
  let tf2 = 0
  let tr3 = 0
  meas tran tr1 when v(out)=$halfvalue rise=1 td=1.25n
  set after = "$&tr1"
  meas tran tf1 when v(out)=$halfvalue fall=1 td=$after
  meas tran tf2 when v(out)=$halfvalue fall=1 td=8.125n
  set after = "$&tf2"
  meas tran tr3 when v(out)=$halfvalue rise=1 td=$after
  meas tran ib find i(vicp) at=16n

* a lost pulse shows up as a width of several ui, from the long pulses behind it
  let w1 = tf1 - tr1
  let w0 = tr3 - tf2
  if w1 gt 1.5 * ui
    let w1 = 0
  end
  if w1 lt 0
    let w1 = 0
  end
  if w0 gt 1.5 * ui
    let w0 = 0
  end
  if w0 lt 0
    let w0 = 0
  end
  let delay[k] = (dr + df) / 2
  let skew[k] = abs(dr - df)
  let dhalf[k] = (hr + hf) / 2
  let width[k] = w1
  if w0 lt w1
    let width[k] = w0
  end
  let icurrent[k] = ib
  let alignment[k] = abs(odr)
  if abs(odf) gt alignment[k]
    let alignment[k] = abs(odf)
  end
  if abs(obr) gt alignment[k]
    let alignment[k] = abs(obr)
  end
  if abs(obf) gt alignment[k]
    let alignment[k] = abs(obf)
  end
  let dv = delay[k]
  let hv = dhalf[k]
  let wv = width[k]
  echo "point vctl $&cv delay $&dv dhalf $&hv width $&wv icp $&ib rise $&dr fall $&df w1 $&w1 w0 $&w0 outdata $&odr $&odf outoutb $&obr $&obf"
  destroy
  let k = k + 1
end

* reversals over the whole reach
* Steps under 0.5 ps are solver noise on the flat floor, well below what the time step resolves.
let reversals = 0
let k = 1
while k lt points
  if delay[k] gt delay[k - 1] + 0.5e-12
    let reversals = reversals + 1
  end
  let k = k + 1
end

* reach, narrowest pulse and worst rise-fall difference
let maxkept = 0
let mindelay = 1
let pulse = 1
let risefall = 0
let worstalign = 0
let k = 0
while k lt points
  if width[k] ge 0.8 * ui & delay[k] gt maxkept
    let maxkept = delay[k]
  end
  if delay[k] lt mindelay
    let mindelay = delay[k]
  end
  if width[k] lt pulse
    let pulse = width[k]
  end
  if skew[k] gt risefall
    let risefall = skew[k]
  end
  if alignment[k] gt worstalign
    let worstalign = alignment[k]
  end
  let k = k + 1
end

* gain at 1, 1.5 and 2 ui
* Kdl is taken from the two sweep points either side of each target delay and the pump current
* is interpolated between them.
let targets = vector(3)
let targets[0] = ui
let targets[1] = 1.5 * ui
let targets[2] = 2 * ui
let slopes = vector(3) * 0
let gains = vector(3) * 0
let found = vector(3) * 0
let vsweeppark = 0
let j = 0
while j lt 3
  let k = 0
  while k lt points - 1
    if delay[k] ge targets[j] & delay[k + 1] lt targets[j] & found[j] = 0
      let found[j] = 1
      let fraction = (delay[k] - targets[j]) / (delay[k] - delay[k + 1])
      let slopes[j] = (delay[k] - delay[k + 1]) / vstep
      let gains[j] = (icurrent[k] + fraction * (icurrent[k + 1] - icurrent[k])) * slopes[j] / cloop
      if j = 1
        let vsweeppark = control[k] + fraction * vstep
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

* loop gain over the window around park
let gainlow = 10
let gainhigh = 0
let k = 0
while k lt points - 1
  let middelay = (delay[k] + delay[k + 1]) / 2
  if middelay ge windowlow & middelay le windowhigh
    let g = (icurrent[k] + icurrent[k + 1]) / 2 * (delay[k] - delay[k + 1]) / vstep / cloop
    if g lt gainlow
      let gainlow = g
    end
    if g gt gainhigh
      let gainhigh = g
    end
  end
  let k = k + 1
end

let range = (maxkept - mindelay) / ui
let pulseui = pulse / ui
let risefallps = risefall * 1e12
let alignps = worstalign * 1e12
let reachlow = mindelay / ui
let reachhigh = maxkept / ui
let marginlow = windowlow / ui - reachlow
let marginhigh = reachhigh - windowhigh / ui
echo "range_ui = $&range"
echo "reversals = $&reversals"
echo "pulse_width_ui = $&pulseui"
echo "rise_fall_ps = $&risefallps"
echo "output_alignment_ps = $&alignps"
echo "reach_low_ui = $&reachlow"
echo "reach_high_ui = $&reachhigh"
echo "reach_low_margin_ui = $&marginlow"
echo "reach_high_margin_ui = $&marginhigh"
if gainhigh gt 0
  echo "loop_gain_min = $&gainlow"
  echo "loop_gain_max = $&gainhigh"
else
  echo "no sweep step inside the window around park, no loop gain there"
end
if found[1] gt 0
  echo "vctl_1p5ui_v = $&vsweeppark"
else
  echo "the line does not pass 1.5 ui, no park point in the sweep"
end
if found[0] gt 0
  let kdl = slopes[0] * 1e9
  let g = gains[0]
  echo "kdl_1ui_ns_per_v = $&kdl"
  echo "loop_gain_1ui = $&g"
else
  echo "1 ui lies outside the reach, no kdl there"
end
if found[1] gt 0
  let kdl = slopes[1] * 1e9
  let g = gains[1]
  echo "kdl_1p5ui_ns_per_v = $&kdl"
  echo "loop_gain_1p5ui = $&g"
else
  echo "1.5 ui lies outside the reach, no kdl there"
end
if found[2] gt 0
  let kdl = slopes[2] * 1e9
  let g = gains[2]
  echo "kdl_2ui_ns_per_v = $&kdl"
  echo "loop_gain_2ui = $&g"
else
  echo "2 ui lies outside the reach, no kdl there"
end
.endc
.end
