dline delay, range and pulse width against vctl
.include spice/dline.sp

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vctl vctl 0 0

* pattern source and cmos driver
vpattern pattern 0 pwl(0 0 1.25n 0 1.27n {vdd} 1.875n {vdd} 1.895n 0 4.375n 0 4.395n {vdd} 8.125n {vdd} 8.145n 0 8.75n 0 8.77n {vdd} 11.25n {vdd} 11.27n 0 16.25n 0 16.27n {vdd} 21.25n {vdd} 21.27n 0)
rsource pattern source 50
xdrivep drive source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdriven drive source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xampp in drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xampn in drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

xline in vctl en out outb data datab middle middleb icp vdd 0 dline

* sampler and detector inputs
xsamplerp 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsamplern 0 outb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xdatap dataload data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatan dataload data 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdatabp databload datab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdatabn databload datab 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmiddlep middleload middle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmiddlen middleload middle 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmiddlebp middlebload middleb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmiddlebn middlebload middleb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* charge pump input mirror
vicp vdd icpsource 0
xcpdiode icp icp icpsource vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

.control
op
let supply = v(vdd)
set supplyvalue = "$&supply"
setplot const
let vsup = $supplyvalue
let half = vsup / 2
set halfvalue = "$&half"
let ui = 625e-12
let points = 91
let vstep = vsup / (points - 1)
let control = vector(points) * vstep
let delay = vector(points) * 0
let dhalf = vector(points) * 0
let width = vector(points) * 0
let icurrent = vector(points) * 0

* sweep
let k = 0
while k < points
  alter vctl = control[k]
  tran 5p 26.25n
  meas tran dr trig v(in) val=$halfvalue rise=4 targ v(out) val=$halfvalue rise=1 td=16.25n
  meas tran df trig v(in) val=$halfvalue fall=4 targ v(out) val=$halfvalue fall=1 td=21.25n
  meas tran hr trig v(middle) val=$halfvalue rise=1 td=16.25n targ v(data) val=$halfvalue rise=1 td=16.25n
  meas tran hf trig v(middle) val=$halfvalue fall=1 td=21.25n targ v(data) val=$halfvalue fall=1 td=21.25n
  meas tran tr1 when v(out)=$halfvalue rise=1 td=1.25n
  set after = "$&tr1"
  meas tran tf1 when v(out)=$halfvalue fall=1 td=$after
  meas tran tf2 when v(out)=$halfvalue fall=1 td=8.125n
  set after = "$&tf2"
  meas tran tr3 when v(out)=$halfvalue rise=1 td=$after
  meas tran ib find i(vicp) at=16n

* a lost pulse shows up as a width of several ui
  let w1 = tf1 - tr1
  let w0 = tr3 - tf2
  if w1 > 1.5 * ui
    let w1 = 0
  end
  if w0 > 1.5 * ui
    let w0 = 0
  end
  let delay[k] = (dr + df) / 2
  let dhalf[k] = (hr + hf) / 2
  let width[k] = w1
  if w0 < w1
    let width[k] = w0
  end
  let icurrent[k] = ib
  let cv = control[k]
  let dv = delay[k]
  let hv = dhalf[k]
  let wv = width[k]
  echo "point vctl $&cv delay $&dv dhalf $&hv width $&wv icp $&ib rise $&dr fall $&df w1 $&w1 w0 $&w0"
  destroy
  let k = k + 1
end

* longest run without a reversal
let reversals = 0
let best = 1
let beststart = 0
let runstart = 0
let k = 1
while k < points
  if delay[k] > delay[k - 1]
    let reversals = reversals + 1
    let runstart = k
  end
  if k - runstart + 1 > best
    let best = k - runstart + 1
    let beststart = runstart
  end
  let k = k + 1
end

let maxdelay = 0
let mindelay = 1
let pulse = 1
let k = beststart
while k < beststart + best
  if delay[k] > maxdelay
    let maxdelay = delay[k]
  end
  if delay[k] < mindelay
    let mindelay = delay[k]
  end
  if width[k] < pulse
    let pulse = width[k]
  end
  let k = k + 1
end

* crossings of 0.5, 1 and 1.5 ui
let targets = vector(3)
let targets[0] = 0.5 * ui
let targets[1] = ui
let targets[2] = 1.5 * ui
let slopes = vector(3) * 0
let found = vector(3) * 0
let vone = 0
let hone = 0
let j = 0
while j < 3
  let k = beststart
  while k < beststart + best - 1
    if delay[k] >= targets[j] & delay[k + 1] < targets[j] & found[j] = 0
      let found[j] = 1
      let fraction = (delay[k] - targets[j]) / (delay[k] - delay[k + 1])
      let slopes[j] = (delay[k] - delay[k + 1]) / vstep
      if j = 1
        let vone = control[k] + fraction * vstep
        let hone = dhalf[k] + fraction * (dhalf[k + 1] - dhalf[k])
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

let range = (maxdelay - mindelay) / ui
let pulseui = pulse / ui
echo "range_ui = $&range"
echo "reversals = $&reversals"
echo "pulse_width_ui = $&pulseui"
let minui = mindelay / ui
let maxui = maxdelay / ui
echo "min_delay_ui = $&minui"
echo "max_delay_ui = $&maxui"
if found[1] > 0
  let dhalfui = hone / ui
  echo "vctl_1ui = $&vone"
  echo "dhalf_ui = $&dhalfui"
end
let kdl = slopes[0]
if found[0] > 0
  echo "kdl_0p5ui = $&kdl"
end
let kdl = slopes[1]
if found[1] > 0
  echo "kdl_1ui = $&kdl"
end
let kdl = slopes[2]
if found[2] > 0
  echo "kdl_1p5ui = $&kdl"
end
.endc
.end
