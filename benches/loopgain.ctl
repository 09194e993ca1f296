* loopgain: two-injection loop gain

* use
* The including deck breaks its loop with two elements named as here, sets the
* variables lg_drive, lg_load (node names), lg_fstart and lg_fstop (Hz), and sets
* the vector lg_go to 1 once its own operating-point checks pass:
*   Vlgv LOAD DRIVE dc 0 ac 0
*   Ilgi 0 DRIVE dc 0 ac 0
* Both sides keep their loads at AC. With Tv = -v(DRIVE)/v(LOAD) from the voltage
* run and i = -i(Vlgv) from the current run, T = (Tv*Ti - 1)/(Tv + Ti + 2) with
* Ti = (1 - i)/i, written here without dividing by i so that an unloaded break
* (i = 0) gives T = Tv.
.control
if lg_go eq 1

  * voltage injection
  alter @vlgv[acmag] = 1
  alter @ilgi[acmag] = 0
  ac dec 40 $lg_fstart $lg_fstop
  set lg_pv = $curplot
  let lg_vd = v($lg_drive)
  let lg_vl = v($lg_load)

  * current injection
  alter @vlgv[acmag] = 0
  alter @ilgi[acmag] = 1
  ac dec 40 $lg_fstart $lg_fstop
  let lg_i = -i(vlgv)
  let lg_vinj = {$lg_pv}.lg_vl - {$lg_pv}.lg_vd
  let lg_verr = vecmax(mag(lg_vinj - 1))
  let lg_vdrv = vecmax(mag(v($lg_drive)))

  * refuse a break that is not wired as named
  if lg_verr gt 1e-6
    echo "Error: v($lg_load) - v($lg_drive) is not the injected 1 V: Vlgv is not in series from $lg_drive to $lg_load"
    quit 1
  end
  if lg_vdrv eq 0
    echo "Error: the current injection moved nothing at $lg_drive: Ilgi is missing or elsewhere"
    quit 1
  end

  * combine the two runs
  let lg_tv = -{$lg_pv}.lg_vd/{$lg_pv}.lg_vl
  let lg_t = (lg_tv - lg_i*(lg_tv + 1))/(1 + lg_i*(lg_tv + 1))
  let lg_tmag = mag(lg_t)
  let lg_tdb = db(lg_t)
  let lg_tph = 180/pi*cph(lg_t)

  * refuse a loop that is not negative feedback at the lowest frequency
  let lg_ph0 = lg_tph[0]
  let lg_t0 = lg_tdb[0]
  if abs(lg_ph0) gt 10
    echo "Error: loop gain phase $&lg_ph0 deg at $lg_fstart Hz, not near 0: not negative feedback as broken"
    quit 1
  end
  if lg_t0 le 0
    echo "Error: loop gain $&lg_t0 dB at $lg_fstart Hz: no unity-gain crossing"
    quit 1
  end

  * unity gain and phase margin
  meas ac lg_fu when lg_tmag=1 fall=1
  meas ac lg_phu find lg_tph at=lg_fu
  let t_dc_db = lg_t0
  let fu_mhz = lg_fu/1e6
  let pm_deg = 180 + lg_phu
  echo "t_dc_db = $&t_dc_db"
  echo "fu_mhz = $&fu_mhz"
  echo "pm_deg = $&pm_deg"

  * gain margin, where the phase reaches -180 deg within the sweep
  let lg_phmin = vecmin(lg_tph)
  if lg_phmin lt -180
    meas ac lg_f180 when lg_tph=-180 fall=1
    meas ac lg_g180 find lg_tdb at=lg_f180
    let gm_db = -lg_g180
    echo "gm_db = $&gm_db"
  end
end
.endc
