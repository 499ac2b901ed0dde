* Start-up, release, wake and sleep decks: shared sources and measurements
.include $ROOT/benches/fixture.spice

* xdut is the normal 10 us ramp with en on the supply, xcase the deck's
* case on vddc, vcasqc and enc. A deck sets the parameters reference and
* case, and the control variable measure: 1 start-up time, 2 final current
* of the case against the normal ramp, 3 sleep and wake of the case.
vcasq vcasq 0 {vcas}
vrfs vrf 0 {vrf}

.if (reference == 1)
vsup vdd 0 pwl(0 0 10u {vdd})
rcas vcasq vcas 1k
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut
.endif

.if (case == 1)
rcasc vcasqc vcasc 1k
xcase vddc 0 vcasc vrf vddc vddc 0 enc dut
.endif

.options method=gear reltol=1e-4
.control
set num_threads=1

* Every figure has its own measure name, so a measure that fails leaves
* no earlier output's value behind and the run stops with an error.

* start-up time
* The deviation starts at 1 with the supply off, so its last fall
* through 5 % is where the current stays within 5 % of its final value.
if $measure = 1
  save v.xdut.xl0.vd#branch v.xdut.xl1.vd#branch v.xdut.xl2.vd#branch v.xdut.xl3.vd#branch
  + v.xdut.xl0.vin#branch v.xdut.xl1.vin#branch v.xdut.xl2.vin#branch v.xdut.xl3.vin#branch
  tran 20n 60u
  foreach n 0 1 2 3
    let idrain = v.xdut.xl{$n}.vd#branch
    let iout = v.xdut.xl{$n}.vin#branch
    meas tran rf_final_$n avg idrain from=55u to=60u
    meas tran out_final_$n avg iout from=55u to=60u
    let rf_dev = abs(idrain/rf_final_$n - 1)
    let out_dev = abs(iout/out_final_$n - 1)
    meas tran rf_t95_$n when rf_dev=0.05 fall=last
    meas tran out_t95_$n when out_dev=0.05 fall=last
    let t95us = rf_t95_$n*1e6
    let t95outus = out_t95_$n*1e6
    let finalua = out_final_$n*1e6
    echo "t95_us = $&t95us"
    echo "t95_out_us = $&t95outus"
    echo "iout_final_ua = $&finalua"
    unlet t95us t95outus finalua
  end
end

* final current against the normal ramp
if $measure = 2
  save v.xdut.xl0.vin#branch v.xdut.xl1.vin#branch v.xdut.xl2.vin#branch v.xdut.xl3.vin#branch
  + v.xcase.xl0.vin#branch v.xcase.xl1.vin#branch v.xcase.xl2.vin#branch v.xcase.xl3.vin#branch
  tran 20n 70u
  foreach n 0 1 2 3
    let iref = v.xdut.xl{$n}.vin#branch
    let icase = v.xcase.xl{$n}.vin#branch
    meas tran ref_final_$n avg iref from=65u to=70u
    meas tran case_final_$n avg icase from=65u to=70u
    let ratio = case_final_$n/ref_final_$n
    let finalua = case_final_$n*1e6
    echo "ratio = $&ratio"
    echo "iout_final_ua = $&finalua"
    unlet ratio finalua
  end
end

* sleep and wake
* en falls once and rises last. The on current is its average over the
* 2 us before the fall, the sleep current over the 5 us before the rise,
* and the final current over the last 5 us.
if $measure = 3
  save v(enc) v(vddc) vsupc#branch
  + v.xcase.xl0.vd#branch v.xcase.xl1.vd#branch v.xcase.xl2.vd#branch v.xcase.xl3.vd#branch
  + v.xcase.xl0.vin#branch v.xcase.xl1.vin#branch v.xcase.xl2.vin#branch v.xcase.xl3.vin#branch
  tran 20n 100u
  let half = v(vddc)[length(v(vddc))-1]/2
  meas tran t_sleep when v(enc)=$&half fall=1
  meas tran t_wake when v(enc)=$&half rise=last
  let t_asleep = t_wake - 5u
  let t_on = t_sleep - 2u
  let outputs = v.xcase.xl0.vin#branch + v.xcase.xl1.vin#branch + v.xcase.xl2.vin#branch + v.xcase.xl3.vin#branch
  let idle = -vsupc#branch - outputs
  meas tran iq_on avg idle from=$&t_on to=$&t_sleep
  meas tran iq_sleep avg idle from=$&t_asleep to=$&t_wake
  let iqua = iq_sleep*1e6
  echo "pd_iq_ua = $&iqua"
  foreach n 0 1 2 3
    let idrain = v.xcase.xl{$n}.vd#branch
    let iout = v.xcase.xl{$n}.vin#branch
    meas tran rf_on_$n avg idrain from=$&t_on to=$&t_sleep
    meas tran rf_asleep_$n avg idrain from=$&t_asleep to=$&t_wake
    meas tran rf_final_$n avg idrain from=95u to=100u
    meas tran out_final_$n avg iout from=95u to=100u
    let rf_off = idrain/rf_on_$n
    let rf_dev = abs(idrain/rf_final_$n - 1)
    meas tran rf_t1_$n when rf_off=0.01 fall=last from=$&t_sleep to=$&t_wake
    meas tran rf_t95_$n when rf_dev=0.05 fall=last from=$&t_wake to=100u
    let sleepus = (rf_t1_$n - t_sleep)*1e6
    let wakeus = (rf_t95_$n - t_wake)*1e6
    let asleepua = rf_asleep_$n*1e6
    let finalua = out_final_$n*1e6
    echo "sleep_us = $&sleepus"
    echo "pd_rf_ua = $&asleepua"
    echo "wake_us = $&wakeus"
    echo "iout_final_ua = $&finalua"
    unlet sleepus wakeus asleepua finalua
  end
end
.endc
