Tausink mirror and drain-regulation OTA operating points and loop gain

vdd vdd 0 {vdd}

.include core_bias.spice

* DAC current and the conveyor's 50 kOhm series resistor
iin vdd a 3.2u
xr a g 0 rppd w=1u l=194u m=1 b=0

xcore vdd 0 vbo enb a vcn g din dout ota_out cg out sink_core

* Tian probe, OTA side first
vprobe ota_out cg dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0

vout out 0 1.0

.control
set num_threads=1

* copy error and headroom, OUT at 1.0 V and 3.0 V
foreach code 1 4 31
  let current = $code*3.2e-6
  alter iin dc = $&current

  alter vout dc = 3.0
  op
  set high_run = $curplot

  alter vout dc = 1.0
  op
  let high = -{$high_run}.i(vout)
  let low = -i(vout)
  let error = 100*(low/(20*current) - 1)
  let error_high = 100*(high/(20*current) - 1)
  echo "error_pct_code$code = $&error"
  echo "error_out3_pct_code$code = $&error_high"
  echo "din_code$code = $&v(din)"
  echo "dout_code$code = $&v(dout)"
  let offset = 1000*(v(din) - v(dout))
  echo "din_minus_dout_mv_code$code = $&offset"
  echo "cg_code$code = $&v(cg)"
  echo "vcn_code$code = $&v(vcn)"

  let margin20 = v(din) - @n.xcore.xm20.nsg13_hv_nmos[vdss]
  echo "m20_vds_over_vdss_code$code = $&margin20"
  let margin21 = 10
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let each = v(dout) - @n.xcore.xm21_{$unit}.nsg13_hv_nmos[vdss]
    if each < margin21
      let margin21 = each
    end
  end
  echo "m21_vds_over_vdss_code$code = $&margin21"
  let margin23 = 10
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let each = v(out) - v(dout) - @n.xcore.xm23_{$unit}.nsg13_hv_nmos[vdss]
    if each < margin23
      let margin23 = each
    end
  end
  echo "m23_vds_over_vdss_code$code = $&margin23"
  let top = v(xcore.tail) - @n.xcore.xm2.nsg13_hv_pmos[vdss] - v(cg)
  echo "ota_range_margin_code$code = $&top"

  if $code = 31
    let change = 100*abs(high/low - 1)
    echo "change_pct_code31 = $&change"
  end
  destroy all
end

* drain-loop phase margin, Tian probe
foreach code 1 31
  let current = $code*3.2e-6
  alter iin dc = $&current
  foreach level 1 3
    alter vout dc = $level
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 40 10 1g
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 10 1g
    set current_run = $curplot
    let vx1 = {$voltage_run}.v(ota_out)
    let ip1 = {$voltage_run}.i(vprobe)
    let vx2 = {$current_run}.v(ota_out)
    let ip2 = {$current_run}.i(vprobe)
    let loop = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase_at find loop_phase at=crossover
    let margin = 180 + phase_at
    let dc_gain = loop_db[0]
    echo "loop_gain_db_out{$level}_code$code = $&dc_gain"
    echo "crossover_hz_out{$level}_code$code = $&crossover"
    echo "phase_margin_deg_out{$level}_code$code = $&margin"
    destroy all
  end
end

* power-down leakage into OUT at 3.0 V
op
let supply = v(vdd)
alter iin dc = 0
alter icn dc = 0
alter ibias dc = 0
alter rvbopd resistance = 1
alter rvcnpd resistance = 1
alter venb dc = $&supply
alter vout dc = 3.0
tran 10n 20u
meas tran vout_current avg i(vout) from=10u to=20u
let leak = -1e9*vout_current
echo "pd_leak_out_na = $&leak"
meas tran pd_g_v find v(g) at=20u
meas tran pd_cg_v find v(cg) at=20u
.endc

.end
