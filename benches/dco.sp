dco tuning range, every band with the fine bank empty and full, the fine carries and the sub-LSB bank near 5 GHz

* supplies ramp up before the enable edge
Vdco vdco 0 pwl(0 0 40p {vdd})
Vload vload 0 pwl(0 0 40p {vdd})
Vss vss 0 0
Vss_dco vss_dco 0 0

* code bits, 1 kohm and 10 fF of wire each, ramped with the supplies
Vband0 band0_src 0 pwl(0 0 40p 0)
Vband1 band1_src 0 pwl(0 0 40p 0)
Vband2 band2_src 0 pwl(0 0 40p 0)
Vband3 band3_src 0 pwl(0 0 40p 0)
Vband4 band4_src 0 pwl(0 0 40p 0)
Vfine0 fine0_src 0 pwl(0 0 40p 0)
Vfine1 fine1_src 0 pwl(0 0 40p 0)
Vfine2 fine2_src 0 pwl(0 0 40p 0)
Vfine3 fine3_src 0 pwl(0 0 40p 0)
Vfine4 fine4_src 0 pwl(0 0 40p 0)
Vfine5 fine5_src 0 pwl(0 0 40p 0)
Vfine6 fine6_src 0 pwl(0 0 40p 0)
Vfine_sub0 fine_sub0_src 0 pwl(0 0 40p 0)
Vfine_sub1 fine_sub1_src 0 pwl(0 0 40p 0)
Vfine_sub2 fine_sub2_src 0 pwl(0 0 40p 0)
Vfine_sub3 fine_sub3_src 0 pwl(0 0 40p 0)
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k
Rband4 band4_src band4 1k
Rfine0 fine0_src fine0 1k
Rfine1 fine1_src fine1 1k
Rfine2 fine2_src fine2 1k
Rfine3 fine3_src fine3 1k
Rfine4 fine4_src fine4 1k
Rfine5 fine5_src fine5 1k
Rfine6 fine6_src fine6 1k
Rfine_sub0 fine_sub0_src fine_sub0 1k
Rfine_sub1 fine_sub1_src fine_sub1 1k
Rfine_sub2 fine_sub2_src fine_sub2 1k
Rfine_sub3 fine_sub3_src fine_sub3 1k
Cband0 band0 vss 10f
Cband1 band1 vss 10f
Cband2 band2 vss 10f
Cband3 band3 vss 10f
Cband4 band4 vss 10f
Cfine0 fine0 vss 10f
Cfine1 fine1 vss 10f
Cfine2 fine2 vss 10f
Cfine3 fine3 vss 10f
Cfine4 fine4 vss 10f
Cfine5 fine5 vss 10f
Cfine6 fine6 vss 10f
Cfine_sub0 fine_sub0 vss 10f
Cfine_sub1 fine_sub1 vss 10f
Cfine_sub2 fine_sub2 vss 10f
Cfine_sub3 fine_sub3 vss 10f

* a 20 ps enable edge starts the ring from its stopped state
Ven en_src 0 pwl(0 0 140p 0 160p {vdd})
Ren en_src en 1k
Cen en vss 10f

xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine_sub0 fine_sub1 fine_sub2 fine_sub3 en clk div vdco vss_dco dco

* clock lane
xoutdrv clk clk_out vload vss outdrv
Cout clk_out vss {1f*wscale}
Clane clk_out vss {200f*cscale}

* prescaler load, dividing by 4
xpresc div mc presc_out vload vss presc45
Rmc mc vss 1k

.options method=trap
.control
set num_threads=1
save clk clk_out vdco vdco#branch

* device stress of dco and outdrv over every run, planned from ngspice's own listings
listing > stress_listing.txt
listing e > stress_expanded.txt
shell python3 $ROOT/benches/measure/stress.py plan --logical stress_listing.txt --expanded stress_expanded.txt --prefix stress --every-cell dco outdrv
source stress_save.ctl
source stress_setup.ctl

* every run starts from zero with uic, because the prescaler's dynamic nodes leave
* the operating point without a unique solution. Codes ramp with the supplies, since a
* step at the first time point stalls the solver
tran 1p 60p 0 1p uic
source stress_peak.ctl
meas tran supply_top find v(vdco) at=50p
setplot const
set supply = "$&tran1.supply_top"
destroy tran1
let level = $supply/2
set half = "$&level"
let level = $supply/10
set low = "$&level"
let level = $supply*0.9
set high = "$&level"
let ftab = vector(64)*0
set guess = 15e9
set failed = 0
echo "band fine freq_ghz" > dco_tuning.txt

* codes are set with alter after a reset, because uic would otherwise start each run
* from the last state of the one before. Steps are held to 4 ps at most, since longer
* ones stall the solver in the prescaler's dynamic nodes
set band = 0
while $band < 32
  set fine = 0
  while $fine < 128
    set tries = 0
    set found = 0
    while $tries < 3
      reset
      set k = 0
      while $k < 5
        let level = (floor($band/2^$k) - 2*floor($band/2^($k+1)))*$supply
        alter @vband{$k}[pwl] = [ 0 0 40p $&level ]
        let next = $k + 1
        set k = "$&next"
      end
      set k = 0
      while $k < 7
        let level = (floor($fine/2^$k) - 2*floor($fine/2^($k+1)))*$supply
        alter @vfine{$k}[pwl] = [ 0 0 40p $&level ]
        let next = $k + 1
        set k = "$&next"
      end
      let tmax = 1/(50*$guess)
      if tmax > 4p
        let tmax = 4p
      end
      let tstop = 1n + 6/$guess
      tran 1p $&tstop 0 $&tmax uic
      source stress_peak.ctl
      * the first crossing after td can be cut by it, so counting starts at the second
      let first = -1
      let last = -1
      meas tran first when v(clk)=$half rise=2 td=1n
      meas tran last when v(clk)=$half rise=5 td=1n
      if first > 0 and last > first
        let freq = 3/(last - first)
        let const.ftab[2*$band + floor($fine/127)] = freq
        let freq_ghz = freq/1e9
        echo "$band $fine $&freq_ghz" >> dco_tuning.txt
        let next = freq*0.8
        set guess = "$&next"
        set found = 1
        set tries = 3
      else
        let next = $guess/2
        set guess = "$&next"
        let next = $tries + 1
        set tries = "$&next"
      end
      destroy $curplot
    end
    if $found = 0
      set failed = 1
      echo "dco: no clock at band $band fine $fine"
    end
    let next = $fine + 127
    set fine = "$&next"
  end
  let next = $band + 1
  set band = "$&next"
end

* figures
setplot const
if $failed = 0
  let fast = vector(32)
  let slow = vector(32)
  let b = 0
  while b < 32
    let fast[b] = ftab[2*b]
    let slow[b] = ftab[2*b + 1]
    let b = b + 1
  end
  let fmax_ghz = fast[0]/1e9
  let fmin_ghz = slow[31]/1e9
  let overlap = 1e3
  let b = 0
  while b < 31
    let span = fast[b] - slow[b]
    let span_next = fast[b+1] - slow[b+1]
    if span_next > span
      let span = span_next
    end
    let share = 100*(fast[b+1] - slow[b])/span
    if share < overlap
      let overlap = share
    end
    let b = b + 1
  end

* band nearest 5 GHz at fine 64, for supply power and the lane edges
  let middle = abs((fast + slow)/2 - 5e9)
  let near = 0
  let b = 1
  while b < 32
    if middle[b] < middle[near]
      let near = b
    end
    let b = b + 1
  end
  let lsb_mhz = (fast[near] - slow[near])/127/1e6
  set band = "$&near"
  * a 5 ns run at 4 ps steps can stall in the prescaler too, so this one takes 2 ps
  reset
  set k = 0
  while $k < 5
    let level = (floor($band/2^$k) - 2*floor($band/2^($k+1)))*$supply
    alter @vband{$k}[pwl] = [ 0 0 40p $&level ]
    let next = $k + 1
    set k = "$&next"
  end
  set k = 0
  while $k < 7
    let level = (floor(64/2^$k) - 2*floor(64/2^($k+1)))*$supply
    alter @vfine{$k}[pwl] = [ 0 0 40p $&level ]
    let next = $k + 1
    set k = "$&next"
  end
  tran 1p 5n 0 2p uic
  source stress_peak.ctl
  let t4 = -1
  let t20 = -1
  let lane_up = -1
  let lane_down = -1
  let lane_next = -1
  let rise_time = -1
  let fall_time = -1
  meas tran t4 when v(clk)=$half rise=4
  meas tran t20 when v(clk)=$half rise=20
  meas tran lane_up when v(clk_out)=$half rise=10
  meas tran lane_down when v(clk_out)=$half fall=10
  meas tran lane_next when v(clk_out)=$half rise=11
  if lane_up > 0 and lane_down > 0
    * edges are timed from 50 ps before the tenth crossings, since a start-up runt that
    * crosses only the low level would pair the low and high levels of different edges
    let rise_from = lane_up - 50p
    let fall_from = lane_down - 50p
    meas tran rise_time trig v(clk_out) val=$low td=$&rise_from rise=1 targ v(clk_out) val=$high td=$&rise_from rise=1
    meas tran fall_time trig v(clk_out) val=$high td=$&fall_from fall=1 targ v(clk_out) val=$low td=$&fall_from fall=1
  end
  if t4 < 0 or t20 <= t4 or lane_up < 0 or lane_down <= lane_up or lane_next <= lane_down or rise_time <= 0 or fall_time <= 0
    set failed = 1
  end
end

if $failed = 0
  meas tran charge integ vdco#branch from=t4 to=t20
  let f64_ghz = 16/(t20 - t4)/1e9
  let power_mw = -1e3*$supply*charge/(t20 - t4)
  let duty_pct = 100*(lane_down - lane_up)/(lane_next - lane_up)
  let rise_ps = rise_time*1e12
  let fall_ps = fall_time*1e12
  echo "band_5ghz = $&near"
  echo "f64_ghz = $&f64_ghz"
  echo "lsb_mhz = $&lsb_mhz"
  echo "power_mw = $&power_mw"
  echo "lane_duty_pct = $&duty_pct"
  echo "lane_rise_ps = $&rise_ps"
  echo "lane_fall_ps = $&fall_ps"
  echo "fmax_ghz = $&fmax_ghz"
  echo "fmin_ghz = $&fmin_ghz"
  echo "overlap_pct = $&overlap"
else
  echo "dco: a run gave no clock, so no figures are printed"
end

* fine bank carries at the band nearest 5 GHz, and fine 64 of the next band for the band step
* in fine codes. 32 periods after 15 of settling resolve a tenth of an LSB, and the runs keep
* the preset finder's 4 ps step. A code whose window holds too few rises is rerun longer
if $failed = 0
  setplot const
  let other = near + 1
  if near = 31
    let other = near - 1
  end
  echo "band fine freq_hz" > dco_fine_codes.txt
  let period_guess = 1/(0.9*slow[near])
  foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 -1
    setplot const
    set band = "$&near"
    set fine = $code
    if $code < 0
      set band = "$&other"
      set fine = 64
    end
    set found = 0
    set tries = 0
    while $tries < 2
      reset
      set k = 0
      while $k < 5
        let level = (floor($band/2^$k) - 2*floor($band/2^($k+1)))*$supply
        alter @vband{$k}[pwl] = [ 0 0 40p $&level ]
        let next = $k + 1
        set k = "$&next"
      end
      set k = 0
      while $k < 7
        let level = (floor($fine/2^$k) - 2*floor($fine/2^($k+1)))*$supply
        alter @vfine{$k}[pwl] = [ 0 0 40p $&level ]
        let next = $k + 1
        set k = "$&next"
      end
      let tstop = 160p + 52*period_guess*(1 + $tries)
      tran 1p $&tstop 0 4p uic
      source stress_peak.ctl
      let first = -1
      let last = -1
      meas tran first when v(clk)=$half rise=16
      meas tran last when v(clk)=$half rise=48
      if first > 0 and last > first
        let freq = 32/(last - first)
        echo "$band $fine $&freq" >> dco_fine_codes.txt
        set found = 1
        set tries = 2
      else
        let next = $tries + 1
        set tries = "$&next"
      end
      destroy $curplot
    end
    if $found = 0
      echo "dco: no clock at band $band fine $fine in the fine bank runs"
    end
  end
end
* sub-LSB bank at the band nearest 5 GHz and fine 64, each bit alone and the whole bank, and
* fine 66 for the local fine LSB (fine1 is exactly two codes of fins). The unit is about 0.03 ps
* of period, so dco_dnl.py fits a line to every edge of a 4 ns window after 2 ns of settling.
* These runs take 2 ps steps, since at 4 ps the rising and falling edges of one run gave
* periods up to 0.005 ps apart at ff
if $failed = 0
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  echo "band fine fine_sub supply_v waveform" > dco_sub_codes.txt
  foreach point 0 1 2 4 8 15 -1
    setplot const
    set band = "$&near"
    set fine = 64
    set sub = $point
    if $point < 0
      set fine = 66
      set sub = 0
    end
    reset
    set k = 0
    while $k < 5
      let level = (floor($band/2^$k) - 2*floor($band/2^($k+1)))*$supply
      alter @vband{$k}[pwl] = [ 0 0 40p $&level ]
      let next = $k + 1
      set k = "$&next"
    end
    set k = 0
    while $k < 7
      let level = (floor($fine/2^$k) - 2*floor($fine/2^($k+1)))*$supply
      alter @vfine{$k}[pwl] = [ 0 0 40p $&level ]
      let next = $k + 1
      set k = "$&next"
    end
    set k = 0
    while $k < 4
      let level = (floor($sub/2^$k) - 2*floor($sub/2^($k+1)))*$supply
      alter @vfine_sub{$k}[pwl] = [ 0 0 40p $&level ]
      let next = $k + 1
      set k = "$&next"
    end
    tran 1p 6.3n 0 2p uic
    source stress_peak.ctl
    wrdata dco_sub_{$fine}_{$sub}.txt v(clk)
    echo "$band $fine $sub $supply dco_sub_{$fine}_{$sub}.txt" >> dco_sub_codes.txt
    destroy $curplot
  end
end

source stress_write.ctl
.endc
.end
