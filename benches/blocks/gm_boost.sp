gm_boost: the cascode boosters' loops and the fold-to-n1 current transfer
* Two copies of bias cell + gm from the same 10 uA reference pattern:
*  copy 1, closed loop: cmo tied to cmi, n1p/n1n loaded as in the filter (2.5 pF each
*    to vss, 31.25 kOhm across), inputs held at 0.2 V through 100 ohm; it sets the
*    operating point at which copy 2 is held;
*  copy 2, held: n1p/n1n held by sources at the closed loop's n1 common mode, cmi held
*    at the closed loop's cmo. Each booster's output (bop, bon) reaches its cascode's
*    gate (gkp, gkn) through two injections, a voltage source in series and a current
*    source into the output, as benches/loopgain.ctl breaks the CMFB; an AC current
*    source at each fold node (xp, xn) reads the current into the held n1 node above it.
* Prints, for each side (p, n):
*  fold_err_p_mv, fold_err_n_mv  fold node less xsd at the operating point, and
*                  fold_err_mv the larger in size: the boosters' DC error
*  t_dc_p_db       the booster's loop gain at 1 kHz
*  fu_p_mhz        its unity-gain frequency
*  pm_p_deg        its phase margin, 180 deg plus the phase at fu, the phase taken from
*                  0 at 1 kHz for a negative loop and from -180 deg for a positive one
*                  (so that a loop of the wrong sign reads a margin below zero)
*  gm_p_db         its gain margin, where the phase first reaches -180 deg
*  pm_deg, gm_db   the worse of the two sides
*  peak_p_db       the fold-to-n1 current transfer's largest magnitude up to 60 MHz over
*                  its value at 10 kHz, with peak_p_mhz where it lies and h_lf_p its value
*                  at 10 kHz; peak_db the worse of the two sides
*  h30_p_db        the transfer at 30 MHz over its value at 10 kHz

.include circuits/bias.spice
.include circuits/gm.spice

Vdd vdd 0 {vdd}

* ---- copy 1: closed loop ------------------------------------------------------
Iref1 vdd iref1 10u
Xb1 vdd 0 iref1 0 ib1 fol1 vcmr1 bierot_bias
XMLF1 fol1 fol1 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xg1 vdd 0 inp1 inn1 ib1 vcmr1 n1p1 n1n1 cm1 cm1 gkp1 gkn1 gkp1 gkn1 bierot_gm
Vs1 s1 0 0.2
Rsp1 s1 inp1 100
Rsn1 s1 inn1 100
Cl1p n1p1 0 2.5p
Cl1n n1n1 0 2.5p
Rl1 n1p1 n1n1 31.25k

* ---- copy 2: n1 held, cmi held, boosters broken ----------------------------------
Iref2 vdd iref2 10u
Xb2 vdd 0 iref2 0 ib2 fol2 vcmr2 bierot_bias
XMLF2 fol2 fol2 vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xg2 vdd 0 inp2 inn2 ib2 vcmr2 n1p2 n1n2 cmo2 cmi2 bop bon gkp gkn bierot_gm
Vs2 s2 0 0.2
Rsp2 s2 inp2 100
Rsn2 s2 inn2 100
Vcmi cmi2 0 0.35
Vcmh hp 0 0.3
Vap n1p2 hp 0
Van n1n2 hp 0
* the breaks: each booster output drives, its cascode's gate is the load
Vlgp gkp bop dc 0 ac 0
Ilgp 0 bop dc 0 ac 0
Vlgn gkn bon dc 0 ac 0
Ilgn 0 bon dc 0 ac 0
* AC current into each fold node
Ifp 0 xg2.xp dc 0 ac 0
Ifn 0 xg2.xn dc 0 ac 0

.option noinit
.control
set num_threads=1
* ---- closed loop: the operating point at which copy 2 is held ----
op
let vcm_n1_v = (v(n1p1)+v(n1n1))/2
let cmi_v = v(cm1)
set vcmx = "$&vcm_n1_v"
set cmix = "$&cmi_v"
alter Vcmh dc = $vcmx
alter Vcmi dc = $cmix
print vcm_n1_v cmi_v

* ---- held copy: the boosters' DC error ----
op
let fold_err_p_mv = 1e3*(v(xg2.xp) - v(xg2.xsd))
let fold_err_n_mv = 1e3*(v(xg2.xn) - v(xg2.xsd))
let fold_err_mv = fold_err_p_mv
if abs(fold_err_n_mv) gt abs(fold_err_p_mv)
  let fold_err_mv = fold_err_n_mv
end
print fold_err_p_mv fold_err_n_mv fold_err_mv

* ---- each booster's loop gain, two injections ----
foreach side p n
  * voltage injection
  alter @vlg{$side}[acmag] = 1
  alter @ilg{$side}[acmag] = 0
  ac dec 40 1k 10g
  set bpv = $curplot
  let bvd = v(bo{$side})
  let bvl = v(gk{$side})
  * current injection
  alter @vlg{$side}[acmag] = 0
  alter @ilg{$side}[acmag] = 1
  ac dec 40 1k 10g
  alter @ilg{$side}[acmag] = 0
  let bi = -i(vlg{$side})
  let btv = -{$bpv}.bvd/{$bpv}.bvl
  let bt = (btv - bi*(btv + 1))/(1 + bi*(btv + 1))
  let btmag = mag(bt)
  let btdb = db(bt)
  let btph = 180/pi*cph(bt)
  * phase from 0 for a negative loop, from -180 deg for a positive one
  if btph[0] gt 90
    let btph = btph - 360
  end
  let t_dc_{$side}_db = btdb[0]
  let nb = length(btmag)
  print t_dc_{$side}_db
  * no crossing (a booster whose loop has no gain, as when its output sits at a rail)
  * prints no margin, and the rows on them fail for the missing figure
  set pm_{$side} = 0
  set gm_{$side} = 0
  set has_pm_{$side} = 0
  set has_gm_{$side} = 0
  if (btmag[0] gt 1) and (btmag[nb-1] lt 1)
    meas ac fu_{$side}_hz when btmag=1 fall=1
    meas ac phu_{$side}_deg find btph at=fu_{$side}_hz
    let fu_{$side}_mhz = fu_{$side}_hz/1e6
    let pm_{$side}_deg = 180 + phu_{$side}_deg
    print fu_{$side}_mhz pm_{$side}_deg
    let bpm = pm_{$side}_deg
    set pm_{$side} = "$&bpm"
    set has_pm_{$side} = 1
  else
    echo "note: the $side booster's loop gain does not cross unity between 1 kHz and 10 GHz"
  end
  if (btph[0] gt -90) and (vecmin(btph) lt -180)
    meas ac f180_{$side}_hz when btph=-180 fall=1
    meas ac t180_{$side}_db find btdb at=f180_{$side}_hz
    let gm_{$side}_db = -t180_{$side}_db
    print gm_{$side}_db
    let bgm = gm_{$side}_db
    set gm_{$side} = "$&bgm"
    set has_gm_{$side} = 1
  end
end
if ($has_pm_p + $has_pm_n) eq 2
  let pm_deg = min($pm_p, $pm_n)
  print pm_deg
end
if ($has_gm_p + $has_gm_n) eq 2
  let gm_db = min($gm_p, $gm_n)
  print gm_db
end

* ---- the fold-to-n1 current transfer, loops closed ----
foreach side p n
  alter @if{$side}[acmag] = 1
  ac dec 40 10k 60meg
  alter @if{$side}[acmag] = 0
  let hf = mag(i(va{$side}))
  let hrel = db(hf/hf[0])
  let h_lf_{$side} = hf[0]
  let peak_{$side}_db = vecmax(hrel)
  let atpk = hrel ge (peak_{$side}_db - 1e-9)
  let peak_{$side}_mhz = vecmax(atpk*real(frequency))/1e6
  meas ac h30_{$side}_db find hrel at=30e6
  print h_lf_{$side} peak_{$side}_db peak_{$side}_mhz
  let bpk = peak_{$side}_db
  set pk_{$side} = "$&bpk"
end
let peak_db = max($pk_p, $pk_n)
print peak_db
.endc
.end
