Comparator decisions, delay, power and preamp noise

.param tper=976.5625n

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
IB1 vdd ibias 5u
RB1 vdd ibias 100meg
VCMI vcmi 0 0.3

* PHASES
* Each phase is its own source through 100 Ohm. PHC is the complement of PH1E,
* which falls 4 ns before PH1.
* The run starts at the end of a PH2 with the StrongARM in reset, so that every
* plate has a DC path and the operating point has one solution. PH2 and PH2E
* repeat from 12 ns and 8 ns on, a clock apart.
VPH1 ph1_s 0 PULSE(0 {vdd} 20n 2n 2n 465.28125n {tper})
VPH1B ph1b_s 0 PULSE({vdd} 0 20n 2n 2n 465.28125n {tper})
VPHC phc_s 0 PULSE(0 {vdd} 483.28125n 2n 2n 511.28125n {tper})
VPH2 ph2_s 0 PWL(0 {vdd} 10n {vdd} 12n 0 508.28125n 0 510.28125n {vdd} 975.5625n {vdd}
+ 977.5625n 0 {tper+12n} 0) r=12n
VPH2B ph2b_s 0 PWL(0 0 10n 0 12n {vdd} 508.28125n {vdd} 510.28125n 0 975.5625n 0
+ 977.5625n {vdd} {tper+12n} {vdd}) r=12n
VPH2E ph2e_s 0 PWL(0 {vdd} 6n {vdd} 8n 0 508.28125n 0 510.28125n {vdd} 971.5625n {vdd}
+ 973.5625n 0 {tper+8n} 0) r=8n
RPH1 ph1_s ph1 100
RPH1B ph1b_s ph1b 100
RPHC phc_s phc 100
RPH2 ph2_s ph2 100
RPH2B ph2b_s ph2b 100
RPH2E ph2e_s ph2e 100

* INPUT AND FEEDBACK
* Decisions 1 to 15, one a clock: FB - IN of +-1 mV and +-0.3 V at FB common
* modes of 0.4 V, 0.8 V and vdd/2. IN moves in mid PH1, FB in mid PH2. IN
* starts 0.1 V up for the first PH2, so that decision 0 is a clear low.
VINP inp_s 0 PWL(0n {vdd/2+0.05} 14n {vdd/2+0.05} 16n {vdd/2} 244.141n {vdd/2} 246.141n {vdd/2-0.05} 1220.7n {vdd/2-0.05} 
+ 1222.7n {vdd/2+0.05} 2197.27n {vdd/2+0.05} 2199.27n {vdd/2+0.05} 3173.83n {vdd/2+0.05} 
+ 3175.83n {vdd/2+0.05} 4150.39n {vdd/2+0.05} 4152.39n {vdd/2-0.1} 5126.95n {vdd/2-0.1} 
+ 5128.95n {vdd/2-0.1} 6103.52n {vdd/2-0.1} 6105.52n {vdd/2} 7080.08n {vdd/2} 
+ 7082.08n {vdd/2+0.1} 8056.64n {vdd/2+0.1} 8058.64n {vdd/2+0.1} 9033.2n {vdd/2+0.1} 
+ 9035.2n {vdd/2-0.05} 10009.8n {vdd/2-0.05} 10011.8n {vdd/2-0.05} 10986.3n {vdd/2-0.05} 
+ 10988.3n {vdd/2} 11962.9n {vdd/2} 11964.9n {vdd/2} 12939.5n {vdd/2} 12941.5n {vdd/2} 
+ 13916n {vdd/2} 13918n {vdd/2+0.05})
VINN inn_s 0 PWL(0n {vdd/2-0.05} 14n {vdd/2-0.05} 16n {vdd/2} 244.141n {vdd/2} 246.141n {vdd/2+0.05} 1220.7n {vdd/2+0.05} 
+ 1222.7n {vdd/2-0.05} 2197.27n {vdd/2-0.05} 2199.27n {vdd/2-0.05} 3173.83n {vdd/2-0.05} 
+ 3175.83n {vdd/2-0.05} 4150.39n {vdd/2-0.05} 4152.39n {vdd/2+0.1} 5126.95n {vdd/2+0.1} 
+ 5128.95n {vdd/2+0.1} 6103.52n {vdd/2+0.1} 6105.52n {vdd/2} 7080.08n {vdd/2} 
+ 7082.08n {vdd/2-0.1} 8056.64n {vdd/2-0.1} 8058.64n {vdd/2-0.1} 9033.2n {vdd/2-0.1} 
+ 9035.2n {vdd/2+0.05} 10009.8n {vdd/2+0.05} 10011.8n {vdd/2+0.05} 10986.3n {vdd/2+0.05} 
+ 10988.3n {vdd/2} 11962.9n {vdd/2} 11964.9n {vdd/2} 12939.5n {vdd/2} 12941.5n {vdd/2} 
+ 13916n {vdd/2} 13918n {vdd/2-0.05})
VFBP fbp_s 0 PWL(0n {vdd/2} 732.422n {vdd/2} 734.422n 0.5 1708.98n 0.5 1710.98n 0.4495 
+ 2685.55n 0.4495 2687.55n 0.4505 3662.11n 0.4505 3664.11n 0.3 4638.67n 0.3 
+ 4640.67n 0.3005 5615.23n 0.3005 5617.23n 0.2995 6591.8n 0.2995 6593.8n 0.8005 
+ 7568.36n 0.8005 7570.36n 0.75 8544.92n 0.75 8546.92n 0.9005 9521.48n 0.9005 9523.48n 0.9 
+ 10498n 0.9 10500n 0.7495 11474.6n 0.7495 11476.6n {vdd/2+0.15} 12451.2n {vdd/2+0.15} 
+ 12453.2n {vdd/2-0.0005} 13427.7n {vdd/2-0.0005} 13429.7n {vdd/2+0.0005} 
+ 14404.3n {vdd/2+0.0005} 14406.3n {vdd/2-0.1})
VFBN fbn_s 0 PWL(0n {vdd/2} 732.422n {vdd/2} 734.422n 0.3 1708.98n 0.3 1710.98n 0.3505 
+ 2685.55n 0.3505 2687.55n 0.3495 3662.11n 0.3495 3664.11n 0.5 4638.67n 0.5 
+ 4640.67n 0.4995 5615.23n 0.4995 5617.23n 0.5005 6591.8n 0.5005 6593.8n 0.7995 
+ 7568.36n 0.7995 7570.36n 0.85 8544.92n 0.85 8546.92n 0.6995 9521.48n 0.6995 9523.48n 0.7 
+ 10498n 0.7 10500n 0.8505 11474.6n 0.8505 11476.6n {vdd/2-0.15} 12451.2n {vdd/2-0.15} 
+ 12453.2n {vdd/2+0.0005} 13427.7n {vdd/2+0.0005} 13429.7n {vdd/2-0.0005} 
+ 14404.3n {vdd/2-0.0005} 14406.3n {vdd/2+0.1})
RINP inp_s inp 1k
RINN inn_s inn 1k
RFBP fbp_s fbp 1k
RFBN fbn_s fbn 1k

* DEVICE UNDER TEST
XDUT vdd 0 inp inn fbp fbn vcmi ibias ph1 ph1b ph2 ph2b ph2e phc cmp vdd comparator
XLOAD cmp_load cmp vdd 0 sg13g2_inv_1
XWCMP cmp 0 cparasitic c=20f

* LATCH PRESET
* An NMOS holds CMP of both copies low for the first 10 ns, in agreement with
* decision 0, so that the SR latches start in one state.
VPRE pre_s 0 PWL(0 {vdd} 10n {vdd} 12n 0)
RPRE pre_s pre 100
XPRE cmp pre 0 0 sg13_lv_nmos w=2u l=0.13u
XPREN n_cmp pre 0 0 sg13_lv_nmos w=2u l=0.13u

* NOISE AND GAIN COPY
* Held in PH1 with the top plates tied to VCMI at the operating point, which
* the .noise run uses. In the transient the top plates are released at 100 ns
* and FBP steps by 1 mV at 2 us, which gives the DC gain and the offset.
VVDD2 vdd2 0 {vdd}
IB2 vdd2 ibias2 5u
RB2 vdd2 ibias2 100meg
VN1 n_ph1 0 {vdd}
VN1B n_ph1b 0 0
VN2 n_ph2 0 0
VN2B n_ph2b 0 {vdd}
VNC n_phc 0 0
VN2E n_ph2e_s 0 PWL(0 {vdd} 100n {vdd} 102n 0)
RN2E n_ph2e_s n_ph2e 100
VNFP n_fbp_s 0 DC {vdd/2} AC 1 PWL(0 {vdd/2} 2u {vdd/2} 2.002u {vdd/2+1m})
VNFN n_fbn_s 0 {vdd/2}
VNIP n_inp_s 0 {vdd/2}
VNIN n_inn_s 0 {vdd/2}
RNFP n_fbp_s n_fbp 1k
RNFN n_fbn_s n_fbn 1k
RNIP n_inp_s n_inp 1k
RNIN n_inn_s n_inn 1k
XNOISE vdd2 0 n_inp n_inn n_fbp n_fbn vcmi ibias2 n_ph1 n_ph1b n_ph2 n_ph2b n_ph2e n_phc n_cmp vdd2 comparator

.option method=gear reltol=1e-4

.control
set num_threads=1

* PREAMP NOISE
* .noise needs the Sparse solver (the default here), because KLU breaks it.
* Output noise of the copy from 100 Hz to 100 MHz, about 500 times its pole.
* Above that the quasi-static induced gate noise of the long devices keeps
* rising and would dominate a wider sum. The channel noise of the top-plate
* reset switches is taken out, because they are open at the strobe.
noise v(xnoise.outp,xnoise.outn) vnfp dec 20 100 100meg 1
let out_switch = noise2.onoise_total_n.xnoise.xrsp.nsg13_lv_nmos_idid
let out_preamp = sqrt(onoise_total^2 - 2*out_switch^2)
let fl_input = noise2.onoise_total_n.xnoise.xpip.nsg13_lv_pmos_flicker
let fl_diode = noise2.onoise_total_n.xnoise.xndp.nsg13_lv_nmos_flicker
let fl_cross = noise2.onoise_total_n.xnoise.xnxp.nsg13_lv_nmos_flicker
let out_flicker = sqrt(2*(fl_input^2 + fl_diode^2 + fl_cross^2))
let out_thermal = sqrt(out_preamp^2 - out_flicker^2)

* SAMPLING CAPACITANCE
* The copy's top plates are held at VCMI, so the current from FBP at 1 kHz
* gives the capacitance between the plates. The switches' junctions on the
* bottom plate add about 1% to it.
ac lin 1 1k 1k
let sampling = mag(i(vnfp))/(2*pi*1e3)
set sampling = $&sampling

save v(vdd) v(phc) v(cmp) v(fbp) v(fbn) v(inp_s) v(inn_s) v(xdut.botp) v(xdut.botn) v(xdut.topp) v(xdut.topn) v(xdut.outp) v(xdut.outn) v(xnoise.outp) v(xnoise.outn) v(xnoise.topp) v(xnoise.topn) i(vvdd)
tran 2n 16.2u

let tper = 976.5625e-9
let half = v(vdd)[0]/2
compose expect values 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0
let ndec = length(expect)

* DECISIONS
* CMP is checked 12 ns after each strobe and again just before the next one.
let errors = 0
let worst = 0
let k = 1
while k le ndec
  let strobe = k*tper + tper/2 - 4e-9
  let early = strobe + 12e-9
  let late = strobe + tper - 6e-9
  meas tran cmp_early find v(cmp) at=$&early
  meas tran cmp_late find v(cmp) at=$&late
  let want = expect[k-1]
  let errors = errors + ((cmp_early gt half) ne want) + ((cmp_late gt half) ne want)
  if k ge 2
    if expect[k-1] ne expect[k-2]
      let after = k*tper + tper/4
      let before = strobe - 6e-9
      let delay = 1e-6
      meas tran delay trig v(phc) val=$&half rise=1 td=$&after targ v(cmp) val=$&half cross=1 td=$&before
      if delay gt worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end
let decision_ns = worst*1e9

* SAMPLING
* Charge held on the sampling capacitors at the end of each PH2E against the
* input source, differential.
let sample_error_uv = 0
let k = 0
while k lt ndec
  let held = k*tper + 971e-9
  meas tran bot_p find v(xdut.botp) at=$&held
  meas tran bot_n find v(xdut.botn) at=$&held
  meas tran top_p find v(xdut.topp) at=$&held
  meas tran top_n find v(xdut.topn) at=$&held
  meas tran in_p find v(inp_s) at=$&held
  meas tran in_n find v(inn_s) at=$&held
  let error = abs((bot_p - top_p) - (bot_n - top_n) - (in_p - in_n))*1e6
  if error gt sample_error_uv
    let sample_error_uv = error
  end
  let k = k + 1
end

* GLITCHES
* Every CMP transition after the first decision, less those the sequence asks for.
let start = tper + tper/2 + 20e-9
let level = (v(cmp) gt half)*(time gt start) + expect[0]*(time le start)
let npts = length(level)
let flips = mean(abs(level[1,npts-1] - level[0,npts-2]))*(npts-1)
let wanted = mean(abs(expect[1,ndec-1] - expect[0,ndec-2]))*(ndec-1)
let glitches = floor(flips - wanted + 0.5)

* KICKBACK
* Largest move of FBP - FBN within 10 ns of the strobes of decisions 13 and 14.
let fb_diff = v(fbp) - v(fbn)
let kickback_uv = 0
let k = 13
while k le 14
  let strobe = k*tper + tper/2 - 4e-9
  let t_from = strobe - 1e-9
  let t_to = strobe + 10e-9
  meas tran fb_ref find fb_diff at=$&t_from
  meas tran fb_max max fb_diff from=$&t_from to=$&t_to
  meas tran fb_min min fb_diff from=$&t_from to=$&t_to
  let kick = max(abs(fb_max - fb_ref), abs(fb_min - fb_ref))*1e6
  if kick gt kickback_uv
    let kickback_uv = kick
  end
  let k = k + 1
end

* POWER
let from = 2*tper
let to = 15*tper
meas tran ivdd avg i(vvdd) from=$&from to=$&to
let power_uw = -ivdd*v(vdd)[0]*1e6

* PREAMP GAIN AND OFFSET
* Gain at the strobe from decisions 13 and 14 (-1 mV and +1 mV at vdd/2),
* then the DC gain, offset and top-plate share of the copy, all from FB.
let t13 = 13*tper + tper/2 - 5e-9
let t14 = 14*tper + tper/2 - 5e-9
meas tran p13 find v(xdut.outp) at=$&t13
meas tran n13 find v(xdut.outn) at=$&t13
meas tran p14 find v(xdut.outp) at=$&t14
meas tran n14 find v(xdut.outn) at=$&t14
let strobe_gain = (p14 - n14 - p13 + n13)/2e-3

meas tran outp_zero find v(xnoise.outp) at=1.95u
meas tran outn_zero find v(xnoise.outn) at=1.95u
meas tran outp_step find v(xnoise.outp) at=6u
meas tran outn_step find v(xnoise.outn) at=6u
meas tran topp_zero find v(xnoise.topp) at=1.95u
meas tran topn_zero find v(xnoise.topn) at=1.95u
meas tran topp_step find v(xnoise.topp) at=6u
meas tran topn_step find v(xnoise.topn) at=6u
let out_zero = outp_zero - outn_zero
let preamp_gain = (outp_step - outn_step - out_zero)/1e-3
let offset_mv = -out_zero/preamp_gain*1e3
let share = (topp_step - topn_step - topp_zero + topn_zero)/1e-3

* NOISE FIGURES
* noise_uv is the .noise sum over the preamplifier's own bandwidth, referred
* by its DC gain. ktc_uv is the kT/C of both top plates (the measured sampling
* capacitance plus the gate load) referred by the same share. At the strobe
* the preamplifier has settled only to strobe_gain/preamp_gain of its DC gain
* after the PH2 short, so noise_strobe_uv scales the thermal part by
* sqrt(1 - (1 - s)^2)/s.
let noise_uv = noise2.out_preamp/preamp_gain*1e6
let sampling_pf = $sampling*1e12
let ktc_uv = sqrt(2*1.380649e-23*($temp + 273.15)/($sampling*share))*1e6
let noise_total_uv = sqrt(noise_uv^2 + ktc_uv^2)
let settled = strobe_gain/preamp_gain
let thermal_uv = noise2.out_thermal/preamp_gain*1e6*sqrt(1 - (1 - settled)^2)/settled
let flicker_uv = noise2.out_flicker/preamp_gain*1e6
let noise_strobe_uv = sqrt(thermal_uv^2 + flicker_uv^2)

echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
echo "glitches = $&glitches"
echo "power_uw = $&power_uw"
echo "preamp_gain = $&preamp_gain"
echo "strobe_gain = $&strobe_gain"
echo "offset_mv = $&offset_mv"
echo "top_share = $&share"
echo "sampling_pf = $&sampling_pf"
echo "sample_error_uv = $&sample_error_uv"
echo "noise_uv = $&noise_uv"
echo "ktc_uv = $&ktc_uv"
echo "noise_total_uv = $&noise_total_uv"
echo "noise_strobe_uv = $&noise_strobe_uv"
echo "kickback_uv = $&kickback_uv"
.endc

.end
