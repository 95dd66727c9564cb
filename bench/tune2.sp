* tune2.sp    tuning range of both bands of the two-band filter
* ----------------------------------------------------------------------------
* Each band's lowest and highest code, as the single-band tune bench takes
* them, with that band's source driving and its LNA stand-in biased. The
* sweep is checked so that the peak never sits on its edge.

.param band = 0
.param pos  = 3
.param next = {pos}

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
.include bench/rig2.sp
VS    sig   0    dc 0 ac 2

.control
set num_threads=1
save v(lna) i(v.xla.vmeas) i(v.xlb.vmeas)

foreach side 0 1
  alterparam band = $side
  reset
  op
  let ilna_a = i(v.xla.vmeas) * 1e3
  let ilna_b = i(v.xlb.vmeas) * 1e3
  if $side = 0
    echo "lna_a_ma = $&ilna_a"
    echo "lna_b_idle_ma = $&ilna_b"
    set tag = "a"
  else
    echo "lna_b_ma = $&ilna_b"
    echo "lna_a_idle_ma = $&ilna_a"
    set tag = "b"
  end

  foreach end 3 4
    alterparam pos = $end
    reset
    if $side = 0
      ac lin 1501 0.4e9 1.9e9
    else
      ac lin 2401 0.9e9 3.3e9
    end
    meas ac gpk  max vdb(lna)
    let gp = gpk - 0.001
    meas ac fa   when vdb(lna) = gp rise = 1
    meas ac fb   when vdb(lna) = gp fall = last
    let fpk = (fa + fb) / 2e9

    * a peak on the sweep's edge is no peak
    let edge = vdb(lna)[0]
    if edge > gpk - 3
      echo "ERROR: peak at the low edge of the sweep"
      quit 1
    end
    let edge = vdb(lna)[length(vdb(lna)) - 1]
    if edge > gpk - 3
      echo "ERROR: peak at the high edge of the sweep"
      quit 1
    end

    if $end = 3
      echo "f_low_{$tag}_ghz = $&fpk"
    else
      echo "f_high_{$tag}_ghz = $&fpk"
    end
  end
end
.endc
.end
