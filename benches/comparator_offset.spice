Comparator input offset by bisection on the feedback difference, and kickback at the strobe

.param tper=976.5625n

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
IB1 vdd ibias 5u
RB1 vdd ibias 100meg
VCMI vcmi 0 0.3

* PHASES
* One clock of the comparator bench's phases, each through 100 Ohm. The run
* starts at the end of a PH2, so that the plates hold IN against VCMI, and the
* strobe at 483 ns decides FB - IN.
VPH1 ph1_s 0 PULSE(0 {vdd} 20n 2n 2n 465.28125n {tper})
VPH1B ph1b_s 0 PULSE({vdd} 0 20n 2n 2n 465.28125n {tper})
VPHC phc_s 0 PULSE(0 {vdd} 483.28125n 2n 2n 511.28125n {tper})
VPH2 ph2_s 0 PWL(0 {vdd} 10n {vdd} 12n 0)
VPH2B ph2b_s 0 PWL(0 0 10n 0 12n {vdd})
VPH2E ph2e_s 0 PWL(0 {vdd} 6n {vdd} 8n 0)
RPH1 ph1_s ph1 100
RPH1B ph1b_s ph1b 100
RPHC phc_s phc 100
RPH2 ph2_s ph2 100
RPH2B ph2b_s ph2b 100
RPH2E ph2e_s ph2e 100

* INPUT AND FEEDBACK
* IN sits at mid-rail. FB is split about mid-rail by the search, through the
* same 1 kOhm as the comparator bench.
VINP inp_s 0 {vdd/2}
VINN inn_s 0 {vdd/2}
VFBP fbp_s 0 {vdd/2}
VFBN fbn_s 0 {vdd/2}
RINP inp_s inp 1k
RINN inn_s inn 1k
RFBP fbp_s fbp 1k
RFBN fbn_s fbn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn fbp fbn vcmi ibias ph1 ph1b ph2 ph2b ph2e phc cmp vdd comparator
XLOAD cmp_load cmp vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(cmp) v(fbp) v(fbn) v(inp) v(inn)

* Search state and results are kept in control variables, because each tran
* opens a plot of its own and a vector lives only in the plot it was made in.
set half = 0.6
set t_from = 482.28125e-9
set t_to = 493.28125e-9
set read = 495.28125e-9
set low = -8e-3
set high = 8e-3
set ends_wrong = 0
set kick_fb_uv = 0
set kick_fb_diff_uv = 0
set kick_in_uv = 0

* SEARCH
* The two ends must decide low and high, then 12 halvings leave 4 uV.
let step = -2
set step = -2
while step lt 12
  if step eq -2
    set d = $low
  else
    if step eq -1
      set d = $high
    else
      let mid = ($low + $high)/2
      set d = "$&mid"
    end
  end
  let vp = $half + $d/2
  let vn = $half - $d/2
  alter @vfbp[dc] = $&vp
  alter @vfbn[dc] = $&vn
  tran 0.5n 500n
  meas tran decided find v(cmp) at=$read
  let high_side = decided gt $half
  if $step eq -2
    let wrong = $ends_wrong + high_side
    set ends_wrong = "$&wrong"
  else
    if $step eq -1
      let wrong = $ends_wrong + 1 - high_side
      set ends_wrong = "$&wrong"
    else
      if high_side
        set high = $d
      else
        set low = $d
      end
    end
  end

* KICKBACK
* Largest move of each pin within 10 ns of the strobe, against its value 1 ns
* before it, over every run of the search.
  let fb_diff = v(fbp) - v(fbn)
  meas tran fbp_ref find v(fbp) at=$t_from
  meas tran fbn_ref find v(fbn) at=$t_from
  meas tran inp_ref find v(inp) at=$t_from
  meas tran inn_ref find v(inn) at=$t_from
  meas tran diff_ref find fb_diff at=$t_from
  meas tran fbp_max max v(fbp) from=$t_from to=$t_to
  meas tran fbp_min min v(fbp) from=$t_from to=$t_to
  meas tran fbn_max max v(fbn) from=$t_from to=$t_to
  meas tran fbn_min min v(fbn) from=$t_from to=$t_to
  meas tran inp_max max v(inp) from=$t_from to=$t_to
  meas tran inp_min min v(inp) from=$t_from to=$t_to
  meas tran inn_max max v(inn) from=$t_from to=$t_to
  meas tran inn_min min v(inn) from=$t_from to=$t_to
  meas tran diff_max max fb_diff from=$t_from to=$t_to
  meas tran diff_min min fb_diff from=$t_from to=$t_to
  let kick = max(max(fbp_max - fbp_ref, fbp_ref - fbp_min), max(fbn_max - fbn_ref, fbn_ref - fbn_min))*1e6
  let kick = max(kick, $kick_fb_uv)
  set kick_fb_uv = "$&kick"
  let kick = max(diff_max - diff_ref, diff_ref - diff_min)*1e6
  let kick = max(kick, $kick_fb_diff_uv)
  set kick_fb_diff_uv = "$&kick"
  let kick = max(max(inp_max - inp_ref, inp_ref - inp_min), max(inn_max - inn_ref, inn_ref - inn_min))*1e6
  let kick = max(kick, $kick_in_uv)
  set kick_in_uv = "$&kick"
  let step = $step + 1
  set step = "$&step"
end

let offset_mv = ($low + $high)/2*1e3
echo "offset_mv = $&offset_mv"
echo "ends_wrong = $ends_wrong"
echo "kick_fb_uv = $kick_fb_uv"
echo "kick_fb_diff_uv = $kick_fb_diff_uv"
echo "kick_in_uv = $kick_in_uv"
.endc

.end
