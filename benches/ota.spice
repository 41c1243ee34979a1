OTA with its integrator load: loop margins, open-loop gain and noise

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vdd/2}
VCMI vcmi 0 0.3
VREFP vrefp 0 {vdd/2+0.125}
VREFN vrefn 0 {vdd/2-0.125}
IBIAS vdd ibias 5u
RBIAS vdd ibias 100Meg

* PHASES
* Held static in one configuration at a time, because an .ac run sees the switched capacitors in one phase.
VPH1 ph1s 0 0
VPH1B ph1bs 0 {vdd}
VPH2 ph2s 0 {vdd}
VPH2B ph2bs 0 0
RPH1 ph1s ph1 1k
RPH1B ph1bs ph1b 1k
RPH2 ph2s ph2 1k
RPH2B ph2bs ph2b 1k

* RESET AND POWER-DOWN, HELD INACTIVE
VRST rsts 0 0
RRST rsts rst 1k
VPD pds 0 0
RPD pds pd 1k
VPDB pdbs 0 {vdd}
RPDB pdbs pdb 1k

XOTA vdd vss inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b rst foldp foldn cmc tail pd pdb ota
XWIRE vss outp outn foldp foldn cmc tail ota_wiring

* LOOP BREAK AT THE OUTPUTS
* Tian's double injection: VT carries the voltage injection and IT the current injection, one at a time.
* The load side (lp, ln) is the forward side and the OTA pins (outp, outn) the return side.
VTP lp outp dc 0 ac 0
VTN ln outn dc 0 ac 0
ITP 0 lp dc 0 ac 0
ITN 0 ln dc 0 ac 0

* FEEDBACK CAPACITORS, 59.9 PF A SIDE
XCIP1 inn lp cap_cmim w=75u l=75u
XCIP2 inn lp cap_cmim w=75u l=75u
XCIP3 inn lp cap_cmim w=75u l=75u
XCIP4 inn lp cap_cmim w=75u l=75u
XCIP5 inn lp cap_cmim w=75u l=75u
XCIP6 inn lp cap_cmim w=75u l=75u
XCIP7 inn lp cap_cmim w=75u l=75u
XCIP8 inn lp cap_cmim w=21.8u l=21.8u
XCIN1 inp ln cap_cmim w=75u l=75u
XCIN2 inp ln cap_cmim w=75u l=75u
XCIN3 inp ln cap_cmim w=75u l=75u
XCIN4 inp ln cap_cmim w=75u l=75u
XCIN5 inp ln cap_cmim w=75u l=75u
XCIN6 inp ln cap_cmim w=75u l=75u
XCIN7 inp ln cap_cmim w=75u l=75u
XCIN8 inp ln cap_cmim w=21.8u l=21.8u

* PARCELS, CONNECTED IN PH2
* One device of the total area stands for each parcel: 25 units (+1) and 49 units (-2).
XSPP inn ph2 tpp vss sg13_lv_nmos w=1u l=0.13u
XCPP tpp vrefp cap_cmim w=12.5u l=12.5u
XSMP inn ph2 tmp vss sg13_lv_nmos w=1u l=0.13u
XCMP tmp vrefn cap_cmim w=17.5u l=17.5u
XSPN inp ph2 tpn vss sg13_lv_nmos w=1u l=0.13u
XCPN tpn vrefn cap_cmim w=12.5u l=12.5u
XSMN inp ph2 tmn vss sg13_lv_nmos w=1u l=0.13u
XCMN tmn vrefp cap_cmim w=17.5u l=17.5u
RTPP tpp vcmi 1e12
RTMP tmp vcmi 1e12
RTPN tpn vcmi 1e12
RTMN tmn vcmi 1e12

* COMPARATOR SAMPLING CAPACITORS, CONNECTED IN PH1
* The top plate's 1.4 pF is the preamplifier's gate and its wiring, from the top-plate share of
* 0.91 that the comparator bench prints at tt.
XTNP lp ph1 bsp vss sg13_lv_nmos w=16u l=0.13u ng=8
XTPP lp ph1b bsp vdd sg13_lv_pmos w=32u l=0.13u ng=8
XCSP1 tsp bsp cap_cmim w=70u l=70u
XCSP2 tsp bsp cap_cmim w=70u l=70u
XPSP tsp vss cparasitic c=1.4p
XTNN ln ph1 bsn vss sg13_lv_nmos w=16u l=0.13u ng=8
XTPN ln ph1b bsn vdd sg13_lv_pmos w=32u l=0.13u ng=8
XCSN1 tsn bsn cap_cmim w=70u l=70u
XCSN2 tsn bsn cap_cmim w=70u l=70u
XPSN tsn vss cparasitic c=1.4p
RTSP tsp vcmi 1e12
RTSN tsn vcmi 1e12
RBSP bsp vcm 1e12
RBSN bsn vcm 1e12

* OUTPUT WIRING
XWP lp vss cparasitic c=50f
XWN ln vss cparasitic c=50f

* INTEGRATOR RESET SWITCHES, OPEN
XRON lp vss ln vss sg13_lv_nmos w=2u l=0.13u
XROP lp vdd ln vdd sg13_lv_pmos w=4u l=0.13u
XRPN lp vss vcm vss sg13_lv_nmos w=20u l=0.13u ng=2
XRPP lp vdd vcm vdd sg13_lv_pmos w=40u l=0.13u ng=4
XRNN ln vss vcm vss sg13_lv_nmos w=20u l=0.13u ng=2
XRNP ln vdd vcm vdd sg13_lv_pmos w=40u l=0.13u ng=4

* DC OPERATING POINT
* The virtual grounds follow the outputs through 1e12 H, shifted so that the outputs sit at VCM + vd/2 and
* VCM - vd/2 with the inputs at VCMI. The CMFB node gets 100 MOhm to VCMSET, which a search sets so that
* the output common mode is VCM, as the switched-capacitor refresh would leave it.
LFP lp fbp 1e12
VSHP fbp inn dc {vdd/2-0.3}
LFN ln fbn 1e12
VSHN fbn inp dc {vdd/2-0.3}
RCM cmc cmset 100Meg
VCMSET cmset 0 dc 0.25

* OPEN-LOOP DRIVE AND CMFB BREAK, SWITCHED IN BY ALTER
* CGP and CGN drive the inputs for the gain and noise runs. CCM grounds the CMFB node for AC, which opens
* the common-mode loop: T_cm = Z_open/Z_closed - 1 from the common-mode output impedance (Blackman).
VGP gdp 0 dc 0 ac 0
CGP gdp inp 1e-18
VGN gdn 0 dc 0 ac 0
CGN gdn inn 1e-18
CCM cmc 0 1e-18

.control
set num_threads=1
save vdd outp outn lp ln inp inn vdd#branch vtp#branch vtn#branch
op
setplot const
let vcmv = op1.v(vdd)/2
let shift = vcmv - 0.3
let levels = (vector(7) - 3) * 0.15
let gainmin = 1e9
let pmmin = 1e9
let cmpmmin = 1e9
let cfg = 0

* CONFIGURATION 0 IS PH2 (TRANSFER), 1 IS PH1 (SAMPLE AND COMPARE)
while cfg < 2
  if cfg = 0
    alter vph1 dc = 0
    alter vph1b dc = 2*vcmv
    alter vph2 dc = 2*vcmv
    alter vph2b dc = 0
    let nlev = 7
  else
    alter vph1 dc = 2*vcmv
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = 2*vcmv
    let nlev = 1
  end
  let lev = 0
  while lev < nlev
    let vd = levels[lev]
    if cfg = 1
      let vd = 0
    end
    alter vshp dc = shift + vd/2
    alter vshn dc = shift - vd/2

*   output common mode to VCM, by bisection on VCMSET
    let lo = 0
    let hi = 0.8
    let iter = 0
    while iter < 30
      let mid = (lo + hi)/2
      alter vcmset dc = mid
      op
      let excess = v(outp) + v(outn) - 2*vcmv
      set excess = "$&excess"
      let watts = -i(vdd) * v(vdd) * 1e6
      set watts = "$&watts"
      let offset = (v(inp) - v(inn)) * 1e3
      set offset = "$&offset"
      setplot const
      if $excess > 0
        let lo = mid
      else
        let hi = mid
      end
      let iter = iter + 1
    end

*   open-loop differential gain at 1 Hz, and the noise at the centre
    if cfg = 0
      alter cgp = 1
      alter cgn = 1
      alter @vgp[acmag] = 1
      ac lin 1 1 1
      let gaindb = 20*log10(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
      set gaindb = "$&gaindb"
      setplot const
      echo "gain at vd = $&vd: $gaindb dB"
      if $gaindb < gainmin
        let gainmin = $gaindb
      end
      if vd = 0
        set offsetmv = "$offset"
        set power = "$watts"
*       .noise will not run with a restricted save list
        delete all
        noise v(outp,outn) vgp dec 1 1k 100k
        save vdd outp outn lp ln inp inn vdd#branch vtp#branch vtn#branch
        setplot previous
        let density1k = inoise_spectrum[0] * 1e9
        let density100k = inoise_spectrum[2] * 1e9
        set noise1k = "$&density1k"
        set noise100k = "$&density100k"
        setplot const
      end
      alter @vgp[acmag] = 0
      alter cgp = 1e-18
      alter cgn = 1e-18
    end
    let lev = lev + 1
  end

* differential loop, Tian: voltage injection, then current injection
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  ac dec 40 1k 1g
  let tv = -(v(outp) - v(outn))/(v(lp) - v(ln))
  set tvplot = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 40 1k 1g
  let di = i(vtp) - i(vtn)
  let ti = di/(1 - di)
  let tv = {$tvplot}.tv
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tdmag = mag(tdm)
  let tdph = 180/pi*cph(tdm)
  meas ac fdm when tdmag=1 fall=1
  meas ac phdm find tdph at=fdm
  let pm = 180 + phdm
  set pm = "$&pm"
  echo "configuration $&const.cfg: differential crossover $&fdm Hz, margin $pm deg"

* common-mode loop: common-mode current into both outputs, CMFB node free and then grounded
  alter @itn[acphase] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 40 1k 1g
  let zcl = v(outp) + v(outn)
  set zplot = $curplot
  alter ccm = 1
  ac dec 40 1k 1g
  alter ccm = 1e-18
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  let zol = v(outp) + v(outn)
  let tcm = zol/{$zplot}.zcl - 1
  let tcmag = mag(tcm)
  let tcph = 180/pi*cph(tcm)
  meas ac fcm when tcmag=1 fall=1
  meas ac phcm find tcph at=fcm
  let cmpm = 180 + phcm
  set cmpm = "$&cmpm"
  echo "configuration $&const.cfg: common-mode crossover $&fcm Hz, margin $cmpm deg"

  setplot const
  if $pm < pmmin
    let pmmin = $pm
  end
  if $cmpm < cmpmmin
    let cmpmmin = $cmpm
  end
  let cfg = cfg + 1
end

echo "pm_deg = $&pmmin"
echo "cm_pm_deg = $&cmpmmin"
echo "dc_gain_db = $&gainmin"
echo "noise_1k_nv = $noise1k"
echo "noise_100k_nv = $noise100k"
echo "power_uw = $power"
echo "offset_mv = $offsetmv"
.endc

.end
