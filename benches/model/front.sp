* ardlam model: front end's adapted law, device laws at forced pins, and receptor response

.include model_cells.inc
.include tile_wiring.inc

.param ibg=1n vpl_hold=0.6 pd_force=0.15 vpl_force=0.6 v1_force=0.6
.csparam supply={vdd}

vdd VDD 0 {vdd}
xvu VDD 0 VU bench_vu iamp=40n

* adapted law: V1 tied to VPL at DC only
xlaw VDD 0 PDL V1L VPLL VU ardlam_front
ltie V1L VPLL 1e15
ilaw PDL 0 {ibg}
cpdl PDL 0 100f

* Forced pins: PD, VPL and V1 held by sources, and the cell's supply through
* vsup, which carries Q6's current and Q5's. vpd takes Q5's current.
vsup VDD VDDF 0
xforce VDDF 0 PDF V1F VPLF VU ardlam_front
vpd PDF 0 {pd_force}
vvpl VPLF 0 {vpl_force}
vv1 V1F 0 {v1_force}

* Receptor: front and divider with pixel 0's wiring and V1's loads. The
* adaptive element's VPL pin is held apart, so that Q1 cannot close the
* high-pass loop while CC still loads V1 through VB.
xvm VDD 0 VU VM bench_vmdrv im={im_mid}
xarray VDD 0 PDA VU VM bench_array n=252
iarray PDA 0 {252*ibg}
xrec VDD 0 PDR V1R VPLR VU ardlam_front
xdiv V1R VPLR 0 ardlam_divider
lrec V1R VPLR 1e15
irec PDR 0 dc {ibg} ac 1
cpdr PDR 0 100f
cw1 V1R VPLR {cw_c1}
cw2 VPLR 0 {cw_vpl}
cw3 V1R 0 {cw_v1}
cw4 PDR 0 {cw_pd}
cw5 PDR V1R {cw_pd_v1}
cw6 PDR VPLR {cw_pd_vpl}
xload VDD 0 V1R VPLH VM ardlam_adapt
vhold VPLH 0 {vpl_hold}
xbuf VDD 0 V1R OUT VBN ardlam_buffer
xbias 0 IREF VBN ardlam_bias
iref VDD IREF 50n
cout OUT 0 500f

.control
set wr_singlescale
set wr_vecnames

echo "iph vpl v1 pd" > front_law.txt
foreach bg 1e-11 3.162e-11 1e-10 3.162e-10 1e-9 3.162e-9 1e-8 3.162e-8 1e-7
  alterparam ibg = $bg
  reset
  op
  let vpl_now = v(vpll)
  let v1_now = v(v1l)
  let pd_now = v(pdl)
  echo "$bg $&vpl_now $&v1_now $&pd_now" >> front_law.txt

  * the held VPL pin sits at this background's adapted level
  let wanted = 0
  if $bg eq 1e-10
    set tag = "100p"
    let wanted = 1
  end
  if $bg eq 1e-9
    set tag = "1n"
    let wanted = 1
    set pd_1n = "$&pd_now"
    set vpl_1n = "$&vpl_now"
  end
  if $bg eq 1e-8
    set tag = "10n"
    let wanted = 1
  end
  if wanted
    alterparam vpl_hold = $&vpl_now
    reset
    ac dec 40 10 10meg
    let mag_db = db(v(v1r))
    let phase_deg = 180/pi*cph(v(v1r))
    wrdata receptor_{$tag}.txt mag_db phase_deg
  end
end

* amplifier: V1 swept from rail to rail with PD held about its adapted level at 1 nA
alterparam ibg = 1n
alterparam vpl_force = $vpl_1n
reset
echo "index pd" > front_amp.txt
set index = 0
foreach offset -0.1 -0.05 -0.02 -0.01 0 0.01 0.02 0.05 0.1
  let pd_level = $pd_1n + ($offset)
  echo "$index $&pd_level" >> front_amp.txt
  alter vpd dc = $&pd_level
  dc vv1 0 $&supply 5m
  let i6 = i(vsup) - i(vpd)
  let i2 = i6 - i(vv1)
  wrdata amp_{$index}.txt i6 i2
  let next_index = $index + 1
  set index = "$&next_index"
end

* Q5: its gate swept with PD at the adapted level, then its source with VPL there
alter vpd dc = $pd_1n
dc vvpl 0.2 1.0 5m
let i5 = i(vpd)
wrdata q5_gate.txt i5
alter vvpl dc = $vpl_1n
dc vpd 0 0.4 2m
let i5 = i(vpd)
wrdata q5_source.txt i5
.endc
.end
