divider bench, every ratio from 16 to 24 through the whole divider
.param per=200p b0=1 b1=0 b2=1 b3=0 b4=0
.param k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 k6=0 k7=0

Vsup vdd 0 {vdd}

* input from a 50 ohm source through a kit inverter like the dco div buffer
Vclk src 0 pulse(0 {vdd} 0 {0.25*per} {0.25*per} {0.25*per} {per})
Rsrc src srcr 50
Nb1 in srcr vdd vdd pmos_lvt l=20n nfin=7 asej={7*1.19e-15} adej={7*1.19e-15} psej={7*54e-9} pdej={7*54e-9}
Nb2 in srcr 0 0 nmos_lvt l=20n nfin=6 asej={6*1.19e-15} adej={6*1.19e-15} psej={6*54e-9} pdej={6*54e-9}
Cin in 0 {0.15f*wscale}

* ratio inputs with bridge-like 20 ps edges
Vp0 p0s 0 pwl(0 0 10p 0 30p {b0*vdd})
Vp1 p1s 0 pwl(0 0 10p 0 30p {b1*vdd})
Vp2 p2s 0 pwl(0 0 10p 0 30p {b2*vdd})
Vs0 s0s 0 pwl(0 0 10p 0 30p {b3*vdd})
Vs1 s1s 0 pwl(0 0 10p 0 30p {b4*vdd})
Rp0 p0s p0 100
Rp1 p1s p1 100
Rp2 p2s p2 100
Rs0 s0s s0 100
Rs1 s1s s1 100

xdut in p0 p1 p2 s0 s1 div_clk vdd 0 divider

* tdc start input
Nl1 ld div_clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*54e-9} pdej={4*54e-9}
Nl2 ld div_clk 0 0 nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15} psej={4*54e-9} pdej={4*54e-9}
Cld ld 0 {0.15f*wscale}

* power-up state, changed for every ratio
.ic v(xdut.xswallow.c0b)={k0*vdd} v(xdut.xswallow.c1b)={k1*vdd} v(xdut.xswallow.c2b)={k2*vdd}
.ic v(xdut.xswallow.r0b)={k3*vdd} v(xdut.xswallow.r1b)={k4*vdd} v(xdut.xswallow.retime_b)={k5*vdd}
.ic v(xdut.xprescaler.qa)={k6*vdd} v(xdut.xprescaler.t)={k7*vdd}

.control
set num_threads=1

* device stress of the divider's cells over every run, planned from ngspice's own listings.
* the deck saves every node, so the plan's saves are not sourced
listing > ratio_listing.txt
listing e > ratio_expanded.txt
shell python3 $ROOT/benches/measure/stress.py plan --logical ratio_listing.txt --expanded ratio_expanded.txt --prefix ratio --every-cell presc45 swallow_dff swallow_inv1 swallow_inv2 swallow_inv4 swallow_nand2 swallow_nand3 swallow_aoi22 swallow_oai22 swallow_oai23 swallow_xdec
source ratio_setup.ctl
let errors = 0
let ratios = 0
let aborted = 0
compose start values 0 7 3 6 2 5 1 4 0
compose mix values 5 2 7 0 4 1 6 3 6

let n = 16
while n < 24.5
  let p = floor(n / 4)
  if p > 6
    let p = 6
  end
  let s = n - 4 * p
  let bit0 = p - 2 * floor(p / 2)
  let bit1 = floor(p / 2) - 2 * floor(p / 4)
  let bit2 = floor(p / 4)
  let bit3 = s - 2 * floor(s / 2)
  let bit4 = floor(s / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4

  * p count state and three more state bits from fixed patterns
  let i = n - 16
  let c = start[i]
  let x = mix[i]
  let kk0 = 1 - (c - 2 * floor(c / 2))
  let kk1 = 1 - (floor(c / 2) - 2 * floor(c / 4))
  let kk2 = 1 - floor(c / 4)
  let kk3 = x - 2 * floor(x / 2)
  let kk4 = floor(x / 2) - 2 * floor(x / 4)
  let kk5 = floor(x / 4)
  let kk6 = kk3
  let kk7 = 1 - kk4
  alterparam k0 = $&kk0
  alterparam k1 = $&kk1
  alterparam k2 = $&kk2
  alterparam k3 = $&kk3
  alterparam k4 = $&kk4
  alterparam k5 = $&kk5
  alterparam k6 = $&kk6
  alterparam k7 = $&kk7

  let pv = 4e-9 / n
  alterparam per = $&pv
  reset

  * judge from the time the p count has surely loaded once (c = 1 is the load state)
  let wait = c - 1
  if c = 0
    let wait = 7
  end
  let settle = (wait + 2) * 5 * pv
  let tstop = settle + 12.5e-9
  let tstep = pv / 30
  let tmax = tstep
  if tmax > 6e-12
    let tmax = 6e-12
  end
  tran $&tstep $&tstop 0 $&tmax uic
  source ratio_peak.ctl
  let tend = time[length(time) - 1]
  if tend < tstop * 0.999
    let tmax = tmax / 2
    reset
    tran $&tstep $&tstop 0 $&tmax uic
    source ratio_peak.ctl
    let tend = time[length(time) - 1]
    if tend < tstop * 0.999
      let aborted = aborted + 1
    end
  end
  let vh = 0.5 * v(vdd)[0]

  let r1 = -1
  let r2 = -1
  let r3 = -1
  meas tran r1 when v(div_clk)=$&vh rise=1 td=$&settle
  meas tran r2 when v(div_clk)=$&vh rise=2 td=$&settle
  meas tran r3 when v(div_clk)=$&vh rise=3 td=$&settle
  let bad = 0
  if r3 < 0
    let bad = 1
  else
    let m1 = (r2 - r1) / pv
    let m2 = (r3 - r2) / pv
    if abs(m1 - n) > 0.25
      let bad = 1
    end
    if abs(m2 - n) > 0.25
      let bad = 1
    end
    echo "ratio n=$&n p=$&p s=$&s periods=$&m1,$&m2"
  end
  if bad > 0.5
    echo "ratio n=$&n p=$&p s=$&s miscounts"
  end
  let errors = errors + bad

  * delay from the causal input edge to div_clk
  if bad < 0.5
    let back = r2 - 0.5e-9
    let tpre = -1
    meas tran tpre when v(xdut.prescaled)=$&vh rise=1 td=$&back
    let back = tpre - 0.9 * pv
    let tin = -1
    meas tran tin when v(in)=$&vh rise=1 td=$&back
    if tin > 0
      let delay = (r2 - tin) * 1e12
      echo "div_clk_delay_ps_n$&n = $&delay"
    end
  end
  let ratios = ratios + 1

  * div_clk high time at n = 20 (5.0 GHz input)
  if n = 20
    let f2 = -1
    meas tran f2 when v(div_clk)=$&vh fall=1 td=$&r2
    if f2 > r2
      let high = (f2 - r2) * 1e12
      echo "div_clk_high_ps = $&high"
    end
  end
  let n = n + 1
end

echo "ratio_errors = $&errors"
echo "ratios_run = $&ratios"
echo "ratio_aborted_runs = $&aborted"
source ratio_write.ctl
echo "ratio_sweep_done = 1"
.endc
.end
