oscillator bench, free-running ring over band and fine codes
.include ../circuits/bias.spice
.include ../circuits/fine_dac.spice
.include ../circuits/ring_core.spice
.include ../circuits/phase_buffer.spice

* supplies, ring path apart from the buffers
vring_supply vddr 0 {vdd}
vbuffer_supply vddb 0 {vdd}
vss vss 0 0
vsleep sleep 0 0
vinj inj 0 0

* codes, set bit by bit from the control loop
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0

* die temperature of the run, read back for the slope figure
btemp deck_temp 0 v=temper

* replicas held still, reference low
vref_p ref_p 0 0
vref_n ref_n 0 {vdd}

* oscillator
xbias vddr vss sleep vbn bias
xdac vddr vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring fine_dac
xring vddr vss vring vbn sleep b0 b1 b2 b3 b4 inj inj ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n ring_core

* phases and taps, four buffer inputs on every ring node
xph0 vddb vss s1p s1n sleep ph0 phase_buffer
xph1 vddb vss s2n s2p sleep ph1 phase_buffer
xph2 vddb vss s3p s3n sleep ph2 phase_buffer
xph3 vddb vss s1n s1p sleep ph3 phase_buffer
xph4 vddb vss s2p s2n sleep ph4 phase_buffer
xph5 vddb vss s3n s3p sleep ph5 phase_buffer
xtap0 vddb vss s1p s1n sleep tap0 phase_buffer
xtap1 vddb vss s2n s2p sleep tap1 phase_buffer
xtap2 vddb vss s3p s3n sleep tap2 phase_buffer
xtap3 vddb vss s1n s1p sleep tap3 phase_buffer
xtap4 vddb vss s2p s2n sleep tap4 phase_buffer
xtap5 vddb vss s3n s3p sleep tap5 phase_buffer
cph0 ph0 vss 20f
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
ctap0 tap0 vss 5f
ctap1 tap1 vss 5f
ctap2 tap2 vss 5f
ctap3 tap3 vss 5f
ctap4 tap4 vss 5f
ctap5 tap5 vss 5f

* kick: stage 1 split, stage 3 at mid rail
.ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55

* off band plates start where a long run leaves them, at 0.95 of their node.
* From the operating point they would sit at 0 V under a high node and be
* pumped through the off switch once the node falls; the frequency then reads
* up to 0.4% low and creeps up over hundreds of nanoseconds.
.ic v(xring.xst1.xbkn.m0)=1.045 v(xring.xst1.xbkn.m1)=1.045 v(xring.xst1.xbkn.m2)=1.045
+ v(xring.xst1.xbkn.m3)=1.045 v(xring.xst1.xbkn.m4)=1.045
.ic v(xring.xst2.xbkp.m0)=1.045 v(xring.xst2.xbkp.m1)=1.045 v(xring.xst2.xbkp.m2)=1.045
+ v(xring.xst2.xbkp.m3)=1.045 v(xring.xst2.xbkp.m4)=1.045
.ic v(xring.xst3.xbkp.m0)=0.52 v(xring.xst3.xbkp.m1)=0.52 v(xring.xst3.xbkp.m2)=0.52
+ v(xring.xst3.xbkp.m3)=0.52 v(xring.xst3.xbkp.m4)=0.52
.ic v(xring.xst3.xbkn.m0)=0.52 v(xring.xst3.xbkn.m1)=0.52 v(xring.xst3.xbkn.m2)=0.52
+ v(xring.xst3.xbkn.m3)=0.52 v(xring.xst3.xbkn.m4)=0.52

* every operating point at -40 C needs gmin stepping, so the direct attempt is
* skipped; KLU for the transients
.options klu noopiter

.control
set num_threads=1
option noinit
save v(s1p) v(s1n) v(vddr) i(vring_supply) v(xring.vrail) v(deck_temp)

* frequencies at fine 0 and 1023 by band, 0 while unmeasured
let fz = vector(32)*0
let ft = vector(32)*0
let f_mid = 0

* targets: band, codes, frequency at the deck's temperature, cold and hot
let target = vector(3)*100+600
let tband = vector(3)*0-1
let tc1 = vector(3)*0
let tf1 = vector(3)*0
let tc2 = vector(3)*0
let tf2 = vector(3)*0
let tcold = vector(3)*0
let thot = vector(3)*0
let tpower = 0
let rcold = 0
let rhot = 0
let trail = 0
let tsupply = 0

* A run measures one half cycle of stage 1, which the ring's symmetry makes
* exactly half its period once settled (no mismatch). Fall 2 to rise 3 at 100
* steps a cycle reads within 0.015% of a long run at tt, ss and ff. The walk over
* the bands, the mid-scale point and a first 800 MHz code take rise 2 to fall 2
* at 40 steps a cycle with device bypass, within 0.1% at tt and ff; at ss fine
* full scale settles slowest and reads up to 0.4% low.
let steps = 100
let coarse = 0
let run_steps = 100
let run_end = 3
let deck_t = 27

* a vector made after a tran lives in that tran's plot and is gone after the
* next, so every vector the loop sets is made here
let stage = 0
let busy = 1
let need = 0
let ti = 0
let tn = 0
let xl = 0
let bow = 0
let bowed = 0
let nb = 0
let nf = 0
let kind = 0
let fe = 0
let unc = 0
let f_top = 0
let kx = 0
let p = 0
let q = 0
let k = 0
let btop = 0
let bbottom = 0
let best = 0
let dist = 0
let code = 0
let fc = 0
let c_end = 0
let f_end = 0
let rest = 0
let bit = 0
let level = 0
let vsup = @vring_supply[dc]
let hstep = 0
let hstop = 0
let t_a = 0
let t_b = 0
let fm = 0
let tries = 0
let above = 0
let last = 0
let prev = 0
let rises = 0
let rise_count = 0
let falls = 0
let fall_count = 0
while busy > 0

* choose the next point
  let need = 0
  while need = 0

* ends of the bank and mid scale, guessed from the ratios at tt, ss and ff;
* a run that misses its crossings is made again
    if stage = 0
      if fz[31] > 0
        let stage = 1
      else
        let nb = 31
        let nf = 0
        let kind = 1
        let fe = 420
        let unc = 0.15
        let need = 1
      end
    end
    if need = 0
      if stage = 1
        if ft[0] > 0
          let stage = 2
        else
          let nb = 0
          let nf = 1023
          let kind = 2
          let fe = 3.53*fz[31]
          let unc = 0.06
          let need = 1
        end
      end
    end
    if need = 0
      if stage = 2
        if f_mid > 0
          let stage = 3
        else
          let nb = 16
          let nf = 512
          let coarse = 1
          let kind = 3
          let fe = 2.18/(1/fz[31]+1/ft[0])
          let unc = 0.05
          let need = 1
        end
      end
    end

* first band with fine 0 at or under 800 MHz: 1/f linear in band, guessed
* from fine 0 near 0.76 of fine 1023, then from a measured band
    if need = 0
      if stage = 3
        let f_top = 0.76*ft[0]
        let kx = 31*(1/800-1/f_top)/(1/fz[31]-1/f_top)
        let p = ceil(kx)
        if p < 0
          let p = 0
        end
        if p > 31
          let p = 31
        end
        let stage = 4
        if fz[p] = 0
          let nb = p
          let nf = 0
          let kind = 1
          let coarse = 1
          let fe = 1/(1/f_top+(1/fz[31]-1/f_top)*p/31)
          let unc = 0.1
          let need = 1
        end
      end
    end
    if need = 0
      if stage = 4
        if p < 31
          let kx = p+(31-p)*(1/800-1/fz[p])/(1/fz[31]-1/fz[p])
          let p = ceil(kx)
          if p < 0
            let p = 0
          end
          if p > 31
            let p = 31
          end
        end
        let stage = 5
      end
    end
    if need = 0
      if stage = 5
        if fz[p] = 0
          let nb = p
          let nf = 0
          let kind = 1
          let coarse = 1
          let fe = 800
          let unc = 0.05
          let need = 1
        else
          if fz[p] > 800
            if p < 31
              let p = p+1
            else
              let btop = 31
              let stage = 6
            end
          else
            if p = 0
              let btop = 0
              let stage = 6
            else
              let q = p-1
              if fz[q] = 0
                let nb = q
                let nf = 0
                let kind = 1
                let coarse = 1
                let fe = 800
                let unc = 0.05
                let need = 1
              else
                if fz[q] > 800
                  let btop = p
                  let stage = 6
                else
                  let p = q
                end
              end
            end
          end
        end
        if stage = 6
          let k = btop
        end
      end
    end

* walk to slower bands until fine 1023 falls under 600 MHz
    if need = 0
      if stage = 6
        if ft[k] = 0
          let nb = k
          let nf = 1023
          let kind = 2
          let coarse = 1
          let fe = 1.3*fz[k]
          let unc = 0.1
          if k > btop
            let q = k-1
            let fe = 0.97*ft[q]
            let unc = 0.04
            if q > btop
              let fe = ft[q]*ft[q]/ft[q-1]
              let unc = 0.02
            end
          end
          let need = 1
        else
          if ft[k] < 600
            let bbottom = k-1
            let stage = 7
          else
            if fz[k] = 0
              let nb = k
              let nf = 0
              let kind = 1
              let coarse = 1
              let q = k-1
              let fe = ft[k]*fz[q]/ft[q]
              let unc = 0.02
              let need = 1
            else
              if k = 31
                let bbottom = 31
                let stage = 7
              else
                let k = k+1
              end
            end
          end
        end
      end
    end

* per target, the band nearest its mid range and a code from the fine curve's
* bow, its rise over the straight line at mid scale. The bow comes from the
* mid-scale point where the walk holds band 16, otherwise from a coarse run at
* the 800 MHz band, which goes first.
    if need = 0
      if stage = 7
        if bowed = 0
          if fz[16] > 0
            if ft[16] > 0
              let xl = 512/1023
              let bow = ((f_mid-fz[16])/(ft[16]-fz[16])-xl)/(xl*(1-xl))
              let bowed = 1
            end
          end
        end
        if tn = 3
          let ti = 0
          let stage = 8
          option temp=-40
        else
          let ti = tn+2-3*floor((tn+2)/3)
          if tband[ti] < 0
            let best = 1e9
            let k = btop
            while k < bbottom+1
              if fz[k] < target[ti]
                if ft[k] > target[ti]
                  let dist = abs(0.5*(fz[k]+ft[k])-target[ti])
                  if dist < best
                    let best = dist
                    let tband[ti] = k
                  end
                end
              end
              let k = k+1
            end
            if tband[ti] < 0
              let tf1[ti] = -1
              let tf2[ti] = -1
            else
              let k = tband[ti]
              let xl = (target[ti]-fz[k])/(ft[k]-fz[k])
              let tc1[ti] = floor(1023*xl+0.5)
              if bowed > 0
                let xl = 2*xl/(1+bow+sqrt((1+bow)*(1+bow)-4*bow*xl))
                let tc2[ti] = floor(1023*xl+0.5)
                let tf1[ti] = -2
              end
            end
          end
          if tf1[ti] = 0
            let nb = tband[ti]
            let nf = tc1[ti]
            let kind = 4
            let coarse = 1
            let fe = target[ti]
            let unc = 0.02
            let need = 1
          else
            if tf2[ti] = 0
              let k = tband[ti]
              let code = tc2[ti]
              if tf1[ti] > 0
                let code = tc1[ti]
                let fc = tf1[ti]
                if code > 0
                  if code < 1023
                    let xl = code/1023
                    let bow = ((fc-fz[k])/(ft[k]-fz[k])-xl)/(xl*(1-xl))
                    let bowed = 1
                  end
                end
                let xl = (target[ti]-fz[k])/(ft[k]-fz[k])
                let xl = 2*xl/(1+bow+sqrt((1+bow)*(1+bow)-4*bow*xl))
                let code = floor(1023*xl+0.5)
              end
              if code < 0
                let code = 0
              end
              if code > 1023
                let code = 1023
              end
              let tc2[ti] = code
              let nb = k
              let nf = code
              let kind = 5
              let fe = target[ti]
              let unc = 0.01
              let need = 1
            else
              let tn = tn+1
            end
          end
        end
      end
    end

* the same codes at both ends of the temperature range; the first run at
* each end spans 0.95 to 1.05 times the frequency, later ones scale from it.
* An end at the run's own temperature reuses the code's own run.
    if need = 0
      if stage = 8
        if ti = 3
          let ti = 0
          let stage = 9
          option temp=125
        else
          if tband[ti] < 0
            let ti = ti+1
          else
            if deck_t < -39
              let tcold[ti] = tf2[ti]
            end
            if tcold[ti] = 0
              let nb = tband[ti]
              let nf = tc2[ti]
              let kind = 6
              let fe = tf2[ti]
              let unc = 0.05
              if rcold > 0
                let fe = tf2[ti]*rcold
                let unc = 0.03
              end
              let need = 1
            else
              let ti = ti+1
            end
          end
        end
      end
    end
    if need = 0
      if stage = 9
        if ti = 3
          let busy = 0
          let need = 1
        else
          if tband[ti] < 0
            let ti = ti+1
          else
            if deck_t > 124
              let thot[ti] = tf2[ti]
            end
            if thot[ti] = 0
              let nb = tband[ti]
              let nf = tc2[ti]
              let kind = 7
              let fe = tf2[ti]
              let unc = 0.05
              if rhot > 0
                let fe = tf2[ti]*rhot
                let unc = 0.03
              end
              let need = 1
            else
              let ti = ti+1
            end
          end
        end
      end
    end
  end

* run it
  if busy > 0
    let run_steps = steps
    let run_end = 3
    option bypass=0
    if coarse > 0
      let run_steps = 40
      let run_end = 2.5
      option bypass=1
    end
    let coarse = 0

* codes onto the bit sources, lsb first
    let rest = nb
    let bit = 0
    while bit < 5
      let level = vsup*(rest-2*floor(rest/2))
      let rest = floor(rest/2)
      set source = vb$&bit
      alter $source dc = $&level
      let bit = bit+1
    end
    let rest = nf
    let bit = 0
    while bit < 10
      let level = vsup*(rest-2*floor(rest/2))
      let rest = floor(rest/2)
      set source = vf$&bit
      alter $source dc = $&level
      let bit = bit+1
    end

* half-cycle read
* The run ends about 0.15 cycle after the crossing it needs, as rise 1 comes
* 0.2 cycle after the kick. A run that holds too few crossings is made again
* over a wider span, so no measure looks past its end. A run that starts with
* s1p above s1n has lost the kick, so its crossings are not counted.
    let fm = 0
    let tries = 0
    while fm = 0
      let hstep = 1/(fe*(1+unc)*1e6*run_steps)
      let hstop = (run_end-0.65)/(fe*(1-unc)*1e6)
      tran $&hstep $&hstop
      let above = v(s1p) gt v(s1n)
      let last = length(above)-1
      let prev = last-1
      let rises = above[1,$&last] gt above[0,$&prev]
      let falls = above[0,$&prev] gt above[1,$&last]
      let rise_count = mean(rises)*last
      let fall_count = mean(falls)*last
      if above[0] > 0
        let rise_count = 0
        let fall_count = 0
      end
      if run_end > 2.9
        if rise_count > 2.5
          meas tran t_a when v(s1p)=v(s1n) fall=2
          meas tran t_b when v(s1p)=v(s1n) rise=3
          let fm = 0.5/(t_b-t_a)/1e6
        end
      else
        if fall_count > 1.5
          meas tran t_a when v(s1p)=v(s1n) rise=2
          meas tran t_b when v(s1p)=v(s1n) fall=2
          let fm = 0.5/(t_b-t_a)/1e6
        end
      end
      if fm = 0
        let tries = tries+1
        let unc = 2*unc+0.1
        if tries > 2
          let fm = -1
        end
      end
    end

* store
    if kind = 1
      let fz[nb] = fm
    end
    if kind = 2
      let ft[nb] = fm
    end
    if kind = 3
      let f_mid = fm
    end
    if kind = 4
      let tf1[ti] = fm
    end
    if kind = 5
      let tf2[ti] = fm
      if ti = 2
        meas tran iavg avg i(vring_supply) from=$&t_a to=$&t_b
        let tpower = -iavg*v(vddr)[0]*1e3
        meas tran vavg avg v(xring.vrail) from=$&t_a to=$&t_b
        let trail = vavg
        let tsupply = -iavg*1e3
        let deck_t = v(deck_temp)[0]
      end
    end
    if kind = 6
      let tcold[ti] = fm
      let rcold = fm/tf2[ti]
    end
    if kind = 7
      let thot[ti] = fm
      let rhot = fm/tf2[ti]
    end
    set band_text = "$&nb"
    set fine_text = "$&nf"
    set temp_text = ""
    if kind = 6
      set temp_text = "_cold"
    end
    if kind = 7
      set temp_text = "_hot"
    end
    echo "f_b{$band_text}_f{$fine_text}{$temp_text}_mhz = $&fm"
  end
end

* figures
let fv = fz[31]
echo "fmin_mhz = $&fv"
let fv = ft[0]
echo "fmax_mhz = $&fv"
echo "f_mid_mhz = $&f_mid"
echo "band_top = $&btop"
echo "band_bottom = $&bbottom"

* least overlap of adjacent bands, in % of the narrower span, and the
* largest step at fine 0
let overlap = 1e9
let overlap_band = -1
let step_max = 0
let k = btop
while k < bbottom
  let q = k+1
  let span = ft[k]-fz[k]
  if ft[q]-fz[q] < span
    let span = ft[q]-fz[q]
  end
  let pct = 100*(ft[q]-fz[k])/span
  if pct < overlap
    let overlap = pct
    let overlap_band = k
  end
  let pct = 100*(fz[k]-fz[q])/fz[q]
  if pct > step_max
    let step_max = pct
  end
  let k = k+1
end
if overlap_band > -1
  echo "overlap_pct = $&overlap"
  echo "overlap_band = $&overlap_band"
  echo "band_step_max_pct = $&step_max"
end

* fine span less drift per target, in % of the target
let margin = 1e9
let ti = 0
while ti < 3
  let tv = target[ti]
  set target_text = "$&tv"
  let k = tband[ti]
  if k > -1
    let fv = tc2[ti]
    echo "band{$target_text} = $&k"
    echo "fine{$target_text} = $&fv"
    let fv = tf2[ti]
    echo "f{$target_text}_mhz = $&fv"
    let span = 100*(ft[k]-fz[k])/target[ti]
    let drift = 100*abs(thot[ti]-tcold[ti])/target[ti]
    echo "span_{$target_text}_pct = $&span"
    echo "drift_{$target_text}_pct = $&drift"
    if span-drift < margin
      let margin = span-drift
    end
  else
    echo "no band holds {$target_text} MHz"
    let margin = -1e9
  end
  let ti = ti+1
end
if margin > -1e9
  echo "fine_margin_pct = $&margin"
end

* temperature slope at fixed codes, in % of the target a C: the steeper of
* cold to the run's own temperature and that to hot, or cold to hot where the
* run sits at either end
let ti = 0
while ti < 3
  let tv = target[ti]
  set target_text = "$&tv"
  if tband[ti] > -1
    let slope = 100*abs(thot[ti]-tcold[ti])/165/target[ti]
    if deck_t > -39
      if deck_t < 124
        let slope = 100*abs(tf2[ti]-tcold[ti])/(deck_t+40)/target[ti]
        let part = 100*abs(thot[ti]-tf2[ti])/(125-deck_t)/target[ti]
        if part > slope
          let slope = part
        end
      end
    end
    if ti = 2
      echo "slope_pct_per_c = $&slope"
    else
      echo "slope_{$target_text}_pct_per_c = $&slope"
    end
  end
  let ti = ti+1
end

* the 800 MHz point
let k = tband[2]
if k > -1
  let code = tc2[2]
  let span = ft[k]-fz[k]
  let fine_span = 100*span/(0.5*(ft[k]+fz[k]))
  echo "fine_span_pct = $&fine_span"
  if k < bbottom
    let q = k+1
    let band_step = 100*(fz[k]-fz[q])/fz[q]
    echo "band_step_pct = $&band_step"
    let band_gain = fz[k]-fz[q]
    echo "band_gain_mhz_per_step = $&band_gain"
  end
  echo "ring_power_mw = $&tpower"
  echo "ring_supply_ma = $&tsupply"
  echo "vring_800_v = $&trail"
  if code > 0
    let gain = (tf2[2]-fz[k])/code
    let lsb = 100*gain/tf2[2]
    echo "fine_gain_mhz_per_lsb = $&gain"
    echo "fine_lsb_pct = $&lsb"
  end
end
.endc

.end
