dline delay, range, pulse width and rise-fall difference over the pump's reach
.include spice/dline.sp
.param tpark=1n upon=0 downon=0 vsweep=0.9 vparkset=0.9 pon=0 parkui=1.5

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* pattern source and cmos driver
* The isolated edges come first. pon adds the preamble's 1010 and PRBS7 behind them: 21 UI of 1010
* from 23.75 ns, ending high so that PRBS7 (seed 0x7f, as the lane sends it) follows as it does
* in its own repeats, then one period and seven bits of it.
vpattern isolated 0 pwl(0 0 1.25n 0 1.27n {vdd} 1.875n {vdd} 1.895n 0 4.375n 0 4.395n {vdd} 8.125n {vdd} 8.145n 0 8.75n 0 8.77n {vdd} 11.25n {vdd} 11.27n 0 16.25n 0 16.27n {vdd} 21.25n {vdd} 21.27n 0)
vpatterns pattern isolated pwl(0 0
+ 23.75n 0 23.77n {pon * vdd} 24.375n {pon * vdd} 24.395n 0 25n 0 25.02n {pon * vdd} 25.625n {pon * vdd} 25.645n 0
+ 26.25n 0 26.27n {pon * vdd} 26.875n {pon * vdd} 26.895n 0 27.5n 0 27.52n {pon * vdd} 28.125n {pon * vdd} 28.145n 0
+ 28.75n 0 28.77n {pon * vdd} 29.375n {pon * vdd} 29.395n 0 30n 0 30.02n {pon * vdd} 30.625n {pon * vdd} 30.645n 0
+ 31.25n 0 31.27n {pon * vdd} 31.875n {pon * vdd} 31.895n 0 32.5n 0 32.52n {pon * vdd} 33.125n {pon * vdd} 33.145n 0
+ 33.75n 0 33.77n {pon * vdd} 34.375n {pon * vdd} 34.395n 0 35n 0 35.02n {pon * vdd} 35.625n {pon * vdd} 35.645n 0
+ 36.25n 0 36.27n {pon * vdd} 36.875n {pon * vdd} 36.895n 0 40.625n 0 40.645n {pon * vdd} 41.25n {pon * vdd} 41.27n 0
+ 44.375n 0 44.395n {pon * vdd} 45.625n {pon * vdd} 45.645n 0 48.125n 0 48.145n {pon * vdd} 48.75n {pon * vdd} 48.77n 0
+ 49.375n 0 49.395n {pon * vdd} 50n {pon * vdd} 50.02n 0 51.875n 0 51.895n {pon * vdd} 54.375n {pon * vdd} 54.395n 0
+ 55.625n 0 55.645n {pon * vdd} 56.25n {pon * vdd} 56.27n 0 58.125n 0 58.145n {pon * vdd} 58.75n {pon * vdd} 58.77n 0
+ 59.375n 0 59.395n {pon * vdd} 60.625n {pon * vdd} 60.645n 0 61.875n 0 61.895n {pon * vdd} 63.75n {pon * vdd} 63.77n 0
+ 64.375n 0 64.395n {pon * vdd} 65n {pon * vdd} 65.02n 0 65.625n 0 65.645n {pon * vdd} 66.25n {pon * vdd} 66.27n 0
+ 67.5n 0 67.52n {pon * vdd} 70.625n {pon * vdd} 70.645n 0 71.25n 0 71.27n {pon * vdd} 71.875n {pon * vdd} 71.895n 0
+ 74.375n 0 74.395n {pon * vdd} 76.25n {pon * vdd} 76.27n 0 78.125n 0 78.145n {pon * vdd} 78.75n {pon * vdd} 78.77n 0
+ 80n 0 80.02n {pon * vdd} 80.625n {pon * vdd} 80.645n 0 81.875n 0 81.895n {pon * vdd} 83.125n {pon * vdd} 83.145n 0
+ 83.75n 0 83.77n {pon * vdd} 85n {pon * vdd} 85.02n 0 85.625n 0 85.645n {pon * vdd} 86.25n {pon * vdd} 86.27n 0
+ 86.875n 0 86.895n {pon * vdd} 88.125n {pon * vdd} 88.145n 0 88.75n 0 88.77n {pon * vdd} 91.25n {pon * vdd} 91.27n 0
+ 91.875n 0 91.895n {pon * vdd} 93.125n {pon * vdd} 93.145n 0 95n 0 95.02n {pon * vdd} 96.25n {pon * vdd} 96.27n 0
+ 96.875n 0 96.895n {pon * vdd} 97.5n {pon * vdd} 97.52n 0 98.75n 0 98.77n {pon * vdd} 99.375n {pon * vdd} 99.395n 0
+ 100n 0 100.02n {pon * vdd} 101.875n {pon * vdd} 101.895n 0 102.5n 0 102.52n {pon * vdd} 104.375n {pon * vdd} 104.395n 0
+ 105.625n 0 105.645n {pon * vdd} 106.875n {pon * vdd} 106.895n 0 108.125n 0 108.145n {pon * vdd} 108.75n {pon * vdd} 108.77n 0
+ 109.375n 0 109.395n {pon * vdd} 110n {pon * vdd} 110.02n 0 110.625n 0 110.645n {pon * vdd} 111.25n {pon * vdd} 111.27n 0
+ 111.875n 0 111.895n {pon * vdd} 116.25n {pon * vdd} 116.27n 0 120n 0 120.02n {pon * vdd})
rsource pattern source 50
xdrivep drive source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdriven drive source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xampp in drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xampn in drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15

* park voltage
* The line's floor follows vpark, so vpark is found first as the vctl at which the line gives
* exactly 1.5 UI with vpark equal to vctl, as the master DLL holds it, and is then fed to the line
* through the routing resistance of the shared net. A corner may set parkui to the delay at which
* the master settles on the lane's own clock path, which differs from 1.5 UI of this bench's drive.
vparkref parkref 0 {vparkset}
rparkline parkref vparkline 2k
vparkui parkuiref 0 {parkui}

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
xpump up down up down icppump parkin vpark vctl park_out vdd 0 cp

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvalue = "$&supply"
let parktarget = v(parkuiref)
set parktargetvalue = "$&parktarget"
setplot const
let vsup = $supplyvalue
let half = vsup / 2
set halfvalue = "$&half"
let ui = 625e-12
let parkdelay = $parktargetvalue * ui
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
  tran 10p 23.5n 0 10p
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

* pump limits
let limits = vector(4)
alterparam tpark = 1n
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

* preamble and prbs edges
* Edges 14 to 17 of the 1010 come first (within 1 ps of the settled 1010 at the floor at tt, with
* 1010 on both sides), then every edge of one PRBS7 period: the bit at which it leaves the source, its polarity
* and the run of equal bits before it. Rising edges follow runs of one to six zeros, falling edges
* runs of one to five or seven ones, which is all that PRBS7 holds.
compose edgebit values 52 53 54 55 65 66 71 73 77 78 79 80 83 87 89 90 93 94 95 97 99 102 103 104 105 106 108 113 114 115 119 122 125 126 128 129 131 133 134 136 137 138 139 141 142 146 147 149 152 154 155 156 158 159 160 163 164 167 169 171 173 174 175 176 177 178 179 186
compose edgerise values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose edgerun values 1 1 1 1 6 1 5 2 4 1 1 1 3 4 2 1 3 1 1 2 2 3 1 1 1 1 2 5 1 1 4 3 3 1 2 1 2 2 1 2 1 1 1 2 1 4 1 2 3 2 1 1 2 1 1 3 1 3 2 2 2 1 1 1 1 1 1 7
let edges = length(edgebit)
let edgedelay = vector(edges) * 0
let edgedhalf = vector(edges) * 0
let edgeout = vector(edges) * 0
let groupsum = vector(16) * 0
let groupcount = vector(16) * 0
let result = vector(9) * 0
let patterns = vector(27) * 0
let groupmeans = vector(48) * 0
let measured = vector(points) * 0
let delay1010 = vector(points) * 0
let dhalf1010 = vector(points) * 0
let split1010 = vector(points) * 0
let parkpoint = vector(2) * 0
let window = vector(2) * 0
let longest = -1

* runs
* Run 0 is the park point, then the sweep, and the last run repeats the sweep point that keeps the
* single-UI pulse at the longest delay. The park point, the top of the sweep and that last run carry
* the 1010 and the PRBS. Sweep points carry the 1010 down to the first below the window, but not on
* the flat floor, where the 1010 and the PRBS are as flat as the isolated edges, nor at the second
* point when the first keeps the pulse, as the last run times the floor.
alterparam pon = 1
let runs = points + 2
let r = 0
while r lt runs
  setplot const
  let k = r - 1
  let count = 0
  let cv = vparkline
  if r = 0
    let count = edges
  end
  if r gt 0 & r lt runs - 1
    let cv = control[k]
    if k = points - 1
      let count = edges
    end
    if k gt 0 & k lt points - 1
      if delay[k - 1] ge window[0] - 0.02 * ui
        let count = 4
      end
      if k = 1 & width[0] ge 0.8 * ui
        let count = 0
      end
      if k gt 1
        if abs(delay[k - 1] - delay[k - 2]) lt 0.5e-12
          let count = 0
        end
      end
    end
  end
  if r = runs - 1
    let count = -1
    let best = 0
    let k = 0
    while k lt points
      if width[k] ge 0.8 * ui & delay[k] gt best
        let best = delay[k]
        let longest = k
      end
      let k = k + 1
    end
    if longest ge 0
      let k = longest
      let cv = control[k]
      let count = edges
    end
  end
  if count ge 0
    let stop = 26.25e-9
    if count = 4
      let stop = 36.25e-9
    end
    if count = edges
      let stop = 118.125e-9
    end
    set stopvalue = "$&stop"
    set cvalue = "$&cv"
    alterparam vsweep = $cvalue
    reset
    tran 10p $stopvalue 0 10p
    meas tran dr trig v(in) val=$halfvalue rise=4 targ v(out) val=$halfvalue rise=1 td=16.25n
    meas tran df trig v(in) val=$halfvalue fall=4 targ v(out) val=$halfvalue fall=1 td=21.25n
    meas tran hr trig v(middle) val=$halfvalue rise=1 td=16.25n targ v(data) val=$halfvalue rise=1 td=16.25n
    meas tran hf trig v(middle) val=$halfvalue fall=1 td=21.25n targ v(data) val=$halfvalue fall=1 td=21.25n
    if r = 0
      let parkpoint[0] = (dr + df) / 2
      let parkpoint[1] = (hr + hf) / 2
      let window[0] = parkpoint[0] - parkpoint[1]
      let window[1] = window[0] + ui
      let parkui = parkpoint[0] / ui
      let dhalfui = parkpoint[1] / ui
      echo "park_ui = $&parkui"
      echo "dhalf_park_ui = $&dhalfui"
    end
    if r gt 0 & r lt runs - 1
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
    end

* pattern edges
* Each edge is looked for at in from a quarter UI before it leaves the source, and at out, data
* and middle within half a UI of where the isolated edges' delay and Dhalf place it, so an edge that
* is lost is counted and never taken for its neighbour.
    if count gt 0
      let dref = (dr + df) / 2
      let href = (hr + hf) / 2
      let lost1010 = 0
      let lostprbs = 0
      let j = 0
      while j lt count
        let from = edgebit[j] * ui - 0.25 * ui
        set fromvalue = "$&from"
        let ein = 0
        let eout = 0
        let edat = 0
        let emid = 0
        if edgerise[j] gt 0.5
          meas tran ein when v(in)=$halfvalue rise=1 td=$fromvalue
        else
          meas tran ein when v(in)=$halfvalue fall=1 td=$fromvalue
        end
        let late = ein + dref - 0.5 * ui
        set latevalue = "$&late"
        let early = ein + dref - href - 0.5 * ui
        set earlyvalue = "$&early"
        if edgerise[j] gt 0.5
          meas tran eout when v(out)=$halfvalue rise=1 td=$latevalue
          meas tran edat when v(data)=$halfvalue rise=1 td=$latevalue
          meas tran emid when v(middle)=$halfvalue rise=1 td=$earlyvalue
        else
          meas tran eout when v(out)=$halfvalue fall=1 td=$latevalue
          meas tran edat when v(data)=$halfvalue fall=1 td=$latevalue
          meas tran emid when v(middle)=$halfvalue fall=1 td=$earlyvalue
        end
        let edgedelay[j] = 0
        let edgedhalf[j] = 0
        let edgeout[j] = 0
        let found = ein gt from & ein lt from + ui
        let found = found & eout gt late & eout lt late + ui & edat gt late & edat lt late + ui
        if found & emid gt early & emid lt early + ui
          let edgedelay[j] = eout - ein
          let edgedhalf[j] = edat - emid
          let edgeout[j] = eout
        else
          if j lt 4
            let lost1010 = lost1010 + 1
          else
            let lostprbs = lostprbs + 1
          end
        end
        let j = j + 1
      end

* 1010: delay, dhalf, rise less fall, edges lost
      let result[0] = (edgedelay[0] + edgedelay[1] + edgedelay[2] + edgedelay[3]) / 4
      let result[1] = (edgedhalf[0] + edgedhalf[1] + edgedhalf[2] + edgedhalf[3]) / 4
      let result[2] = (edgedelay[0] + edgedelay[2] - edgedelay[1] - edgedelay[3]) / 2
      let result[3] = lost1010

* prbs: delay, dhalf, rise less fall, edges lost, narrowest single-ui pulse, mean of each run
* group (rising after a run of n at n, falling at 8 + n)
      if count = edges
        let g = 0
        while g lt 16
          let groupsum[g] = 0
          let groupcount[g] = 0
          let g = g + 1
        end
        let risesum = 0
        let risecount = 0
        let fallsum = 0
        let fallcount = 0
        let dhalfsum = 0
        let narrowest = 10 * ui
        let j = 4
        while j lt edges
          let g = edgerun[j] + 8 * (1 - edgerise[j])
          let groupsum[g] = groupsum[g] + edgedelay[j]
          let groupcount[g] = groupcount[g] + 1
          if edgerise[j] gt 0.5
            let risesum = risesum + edgedelay[j]
            let risecount = risecount + 1
          else
            let fallsum = fallsum + edgedelay[j]
            let fallcount = fallcount + 1
          end
          let dhalfsum = dhalfsum + edgedhalf[j]
          if j lt edges - 1
            if edgerun[j + 1] = 1 & edgeout[j + 1] - edgeout[j] lt narrowest
              let narrowest = edgeout[j + 1] - edgeout[j]
            end
          end
          let j = j + 1
        end
        let result[4] = (risesum / risecount + fallsum / fallcount) / 2
        let result[5] = dhalfsum / (edges - 4)
        let result[6] = risesum / risecount - fallsum / fallcount
        let result[7] = lostprbs
        let result[8] = narrowest
      end

* kept by run: the 1010 of each sweep point, and every figure at park, the top and the long end
      if r gt 0
        let measured[k] = 1
        if lost1010 gt 0
          let measured[k] = -1
        end
        let delay1010[k] = result[0]
        let dhalf1010[k] = result[1]
        let split1010[k] = result[2]
        let dv = result[0]
        let hv = result[1]
        let sv = result[2]
        echo "pattern 1010 vctl $&cv delay $&dv dhalf $&hv rise_less_fall $&sv lost $&lost1010"
      end
      let slot = -1
      if r = 0
        let slot = 0
      end
      if r = points
        let slot = 1
      end
      if r = runs - 1
        let slot = 2
      end
      if slot ge 0
        let i = 0
        while i lt 9
          let patterns[9 * slot + i] = result[i]
          let i = i + 1
        end
        let g = 0
        while g lt 16
          let groupmeans[16 * slot + g] = 0
          if groupcount[g] gt 0
            let groupmeans[16 * slot + g] = groupsum[g] / groupcount[g]
          end
          let g = g + 1
        end
      end
    end
    destroy
    setplot const
  end
  let r = r + 1
end

setplot const
let windowlow = window[0]
let windowhigh = window[1]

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

* loop gain over the window on the 1010
* Steps join neighbouring sweep points that timed the 1010, which skips the flat floor.
let gainlow1010 = 10
let gainhigh1010 = 0
let before = -1
let k = 0
while k lt points
  if measured[k] = 1
    if before ge 0
      let middelay = (delay1010[before] + delay1010[k]) / 2
      if middelay ge windowlow & middelay le windowhigh
        let g = (icurrent[before] + icurrent[k]) / 2 * (delay1010[before] - delay1010[k]) / (control[k] - control[before]) / cloop
        if g lt gainlow1010
          let gainlow1010 = g
        end
        if g gt gainhigh1010
          let gainhigh1010 = g
        end
      end
    end
    let before = k
  end
  let k = k + 1
end

* reach of each pattern: isolated, 1010, prbs
* A pattern that lost an edge where its reach is taken reads 10 UI at the short end and 0 at the
* long end, so both margins fail.
let lowends = vector(3)
let highends = vector(3) * 0
let lowends[0] = mindelay
let highends[0] = maxkept
let lowends[1] = 10 * ui
let k = 0
while k lt points
  if measured[k] = 1 & delay1010[k] lt lowends[1]
    let lowends[1] = delay1010[k]
  end
  if measured[k] = 1 & width[k] ge 0.8 * ui & delay1010[k] gt highends[1]
    let highends[1] = delay1010[k]
  end
  let k = k + 1
end
let lowends[2] = 10 * ui
if patterns[16] = 0
  let lowends[2] = patterns[13]
else
  echo "error: the prbs lost edges at the top of the sweep"
end
if longest ge 0
  if patterns[25] = 0
    let highends[2] = patterns[22]
  else
    echo "error: the prbs lost edges at the longest delay that keeps the isolated pulse"
  end
end
if lowends[1] gt 9 * ui
  echo "error: the 1010 lost edges at the top of the sweep"
end
let reachlow = lowends[0]
let reachhigh = highends[0]
let n = 1
while n lt 3
  if lowends[n] gt reachlow
    let reachlow = lowends[n]
  end
  if highends[n] lt reachhigh
    let reachhigh = highends[n]
  end
  let n = n + 1
end

* the prbs's single-ui pulses at the long end count with the isolated ones, and a lost edge there
* loses the pulse
if longest ge 0
  if patterns[26] lt pulse
    let pulse = patterns[26]
  end
  if patterns[25] gt 0
    let pulse = 0
  end
end

let range = (reachhigh - reachlow) / ui
let rangeisolated = (maxkept - mindelay) / ui
let pulseui = pulse / ui
let risefallps = risefall * 1e12
let alignps = worstalign * 1e12
let reachlow = reachlow / ui
let reachhigh = reachhigh / ui
let marginlow = windowlow / ui - reachlow
let marginhigh = reachhigh - windowhigh / ui
echo "range_ui = $&range"
echo "range_isolated_ui = $&rangeisolated"
echo "reversals = $&reversals"
echo "pulse_width_ui = $&pulseui"
echo "rise_fall_ps = $&risefallps"
echo "output_alignment_ps = $&alignps"
echo "reach_low_ui = $&reachlow"
echo "reach_high_ui = $&reachhigh"
echo "reach_low_margin_ui = $&marginlow"
echo "reach_high_margin_ui = $&marginhigh"
let value = lowends[0] / ui
echo "reach_low_isolated_ui = $&value"
let value = lowends[1] / ui
echo "reach_low_1010_ui = $&value"
let value = lowends[2] / ui
echo "reach_low_prbs_ui = $&value"
let value = highends[0] / ui
echo "reach_high_isolated_ui = $&value"
let value = highends[1] / ui
echo "reach_high_1010_ui = $&value"
let value = highends[2] / ui
echo "reach_high_prbs_ui = $&value"
if longest ge 0
  let value = control[longest]
  echo "reach_high_vctl_v = $&value"
  let value = patterns[26] / ui
  echo "pulse_width_prbs_ui = $&value"
end

* largest rise-fall difference of the 1010 and the prbs where they were timed
let risefall1010 = 0
let k = 0
while k lt points
  if measured[k] = 1 & abs(split1010[k]) gt risefall1010
    let risefall1010 = abs(split1010[k])
  end
  let k = k + 1
end
let risefallprbs = 0
let slot = 0
while slot lt 3
  if abs(patterns[9 * slot + 6]) gt risefallprbs
    let risefallprbs = abs(patterns[9 * slot + 6])
  end
  let slot = slot + 1
end
let value = risefall1010 * 1e12
echo "rise_fall_1010_ps = $&value"
let value = risefallprbs * 1e12
echo "rise_fall_prbs_ps = $&value"

* park on each pattern
let value = patterns[0] / ui
echo "park_1010_ui = $&value"
let value = patterns[1] / ui
echo "dhalf_park_1010_ui = $&value"
let value = patterns[4] / ui
echo "park_prbs_ui = $&value"
let value = patterns[5] / ui
echo "dhalf_park_prbs_ui = $&value"
if patterns[3] gt 0 | patterns[7] gt 0
  echo "error: the 1010 or the prbs lost edges at park"
end

* prbs delay by the run before each edge, at park and at the long end
let slot = 0
while slot lt 3
  let g = 1
  while g lt 16
    if groupcount[g] gt 0
      let value = groupmeans[16 * slot + g] / ui
      let run = g
      if g gt 8
        let run = g - 8
      end
      let number = groupcount[g]
      if slot = 0 & g lt 8
        echo "prbs at park: rising edge after $&run equal bits $&value ui over $&number edges"
      end
      if slot = 0 & g gt 8
        echo "prbs at park: falling edge after $&run equal bits $&value ui over $&number edges"
      end
      if slot = 2 & g lt 8
        echo "prbs at the long end: rising edge after $&run equal bits $&value ui over $&number edges"
      end
      if slot = 2 & g gt 8
        echo "prbs at the long end: falling edge after $&run equal bits $&value ui over $&number edges"
      end
    end
    let g = g + 1
  end
  let slot = slot + 2
end
if gainhigh1010 gt 0
  echo "loop_gain_min_1010 = $&gainlow1010"
  echo "loop_gain_max_1010 = $&gainhigh1010"
else
  echo "no step of the 1010 inside the window around park, no loop gain there"
end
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
