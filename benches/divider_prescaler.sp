divider bench, prescaler sweep at mc low and high
.param per=285.7p mcl=0

Vsup vdd 0 {vdd}
Vpre vddp 0 {vdd}

* input from a 50 ohm source through a kit inverter like the dco div buffer
Vclk src 0 pulse(0 {vdd} 0 {0.25*per} {0.25*per} {0.25*per} {per})
Rsrc src srcr 50
Nb1 in srcr vdd vdd pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*54e-9} pdej={7*54e-9}
Nb2 in srcr 0 0 nmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*54e-9} pdej={6*54e-9}
Cin in 0 {0.15f*wscale}

* mode control through two inverters
Vmc mcs 0 pwl(0 0 20p {mcl*vdd})
Rmc mcs mcr 1k
Nm1 mcn mcr vdd vdd pmos_lvt l=20n nfin=1 asej={1.19e-15} adej={1.19e-15} psej={54e-9} pdej={54e-9}
Nm2 mcn mcr 0 0 nmos_lvt l=20n nfin=1 asej={1.19e-15} adej={1.19e-15} psej={54e-9} pdej={54e-9}
Nm3 mc mcn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*54e-9} pdej={2*54e-9}
Nm4 mc mcn 0 0 nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*54e-9} pdej={2*54e-9}
Cmc mc 0 {0.15f*wscale}

xdut in mc out vddp 0 presc45

* load of the swallow clock input
Cout out 0 {0.15f*wscale}
Nl1 ld out vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*54e-9} pdej={2*54e-9}
Nl2 ld out 0 0 nmos_lvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15} psej={2*54e-9} pdej={2*54e-9}
Cld ld 0 {0.3f*wscale}

.control
set num_threads=1

* device stress of the divider's cells over every run, planned from ngspice's own listings.
* the deck saves every node, so the plan's saves are not sourced
listing > prescaler_listing.txt
listing e > prescaler_expanded.txt
shell python3 $ROOT/benches/measure/stress.py plan --logical prescaler_listing.txt --expanded prescaler_expanded.txt --prefix prescaler presc45
source prescaler_setup.ctl
let fstep = 0.5
let fstart = 3.5
let fceiling = 11
let ffloor = 1.5
let p4 = -1
let p5 = -1
let points = 0
let aborted = 0

foreach m 4 5
  let mm = $m
  if mm = 4
    alterparam mcl = 0
  else
    alterparam mcl = 1
  end

  * upward from fstart, then downward
  let fhigh = 0
  let flow = 99
  foreach dir 1 -1
    let dd = $dir
    let f = fstart
    if dd < 0
      let f = fstart - fstep
    end
    let go = 1
    if dd < 0
      if fhigh < fstart
        let go = 0
      end
    end
    while go > 0.5
      let pv = 1e-9 / f
      alterparam per = $&pv
      reset
      let tstep = pv / 40
      * longer steps stall the kit models at the low end of the grid
      let tmax = tstep
      if tmax > 6e-12
        let tmax = 6e-12
      end
      let settle = pv * mm * 2
      let tstop = pv * mm * 7.5
      tran $&tstep $&tstop 0 $&tmax uic
      source prescaler_peak.ctl

      * a run the kit aborted is tried once more with half the step, then fails the bench
      let tend = time[length(time) - 1]
      if tend < tstop * 0.999
        let tmax = tmax / 2
        reset
        tran $&tstep $&tstop 0 $&tmax uic
        source prescaler_peak.ctl
        let tend = time[length(time) - 1]
        if tend < tstop * 0.999
          let aborted = aborted + 1
        end
      end
      let points = points + 1
      let vh = 0.5 * v(vdd)[0]

      * every period after two output periods must be mm input periods
      let ok = 1
      let k = 1
      let tfirst = -1
      let tlast = -1
      while k < 4.5
        let ta = -1
        let tb = -1
        let k1 = k + 1
        meas tran ta when v(out)=$&vh rise=$&k td=$&settle
        meas tran tb when v(out)=$&vh rise=$&k1 td=$&settle
        if tb < 0
          let ok = 0
        else
          if ta < 0
            let ok = 0
          else
            let ratio = (tb - ta) / pv
            if abs(ratio - mm) > 0.25
              let ok = 0
            end
          end
        end
        if k = 1
          let tfirst = ta
        end
        let tlast = tb
        let k = k + 1
      end

      * supply power at 6.0 GHz over whole output periods
      if ok > 0.5
        if abs(f - 6) < 0.01
          let ipre = 0
          meas tran ipre avg i(vpre) from=$&tfirst to=$&tlast
          if mm = 4
            let p4 = -ipre * v(vdd)[0]
          else
            let p5 = -ipre * v(vdd)[0]
          end
        end
      end

      echo "point mode=$&mm f_ghz=$&f pass=$&ok"
      if ok > 0.5
        if dd > 0
          let fhigh = f
        else
          let flow = f
        end
        let f = f + dd * fstep
        if f > fceiling + 0.01
          let go = 0
        end
        if f < ffloor - 0.01
          let go = 0
        end
      else
        let go = 0
      end
    end
  end
  if fhigh >= fstart
    if flow > fstart
      let flow = fstart
    end
  end

  if mm = 4
    echo "div4_fmax_ghz = $&fhigh"
    echo "div4_fmin_ghz = $&flow"
  else
    echo "div5_fmax_ghz = $&fhigh"
    echo "div5_fmin_ghz = $&flow"
  end
end

if p4 > 0
  if p5 > 0
    let pr = p4 / p5
    let p4uw = p4 * 1e6
    let p5uw = p5 * 1e6
    echo "div4_power_uw = $&p4uw"
    echo "div5_power_uw = $&p5uw"
    echo "div4_power_ratio = $&pr"
  end
end
echo "prescaler_points = $&points"
echo "prescaler_aborted_runs = $&aborted"
source prescaler_write.ctl
echo "prescaler_sweep_done = 1"
.endc
.end
