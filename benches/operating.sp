* Tausink operating points at codes 1, 4 and 31 with the output at 1.0 V
.include ../top/tausink.spice
.include drive.spice
ren VDD EN 1k

xdut VDD 0 IREF EN code0 code1 code2 code3 code4 speed0 speed1 OUT tausink
vout OUT 0 1.0

.control
set num_threads=1
foreach code 1 4 31
  alterparam code = $code
  reset
  op
  let iout = -i(vout)
  let din = v(xdut.xcore.din)
  let dout = v(xdut.xcore.dout)
  let offset_mv = (din - dout)*1e3
  let a_minus_g_mv = (v(xdut.a) - v(xdut.g))*1e3
  let m20 = @n.xdut.xcore.xcore.xm20.nsg13_hv_nmos[vds] - @n.xdut.xcore.xcore.xm20.nsg13_hv_nmos[vdss]
  let m21 = @n.xdut.xcore.xcore.xm21_1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xcore.xm21_1.nsg13_hv_nmos[vdss]
  let m23 = @n.xdut.xcore.xcore.xm23_1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xcore.xm23_1.nsg13_hv_nmos[vdss]
  let ota_inp = abs(@n.xdut.xcore.xcore.xm1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcore.xm1.nsg13_hv_pmos[vdss])
  let ota_inn = abs(@n.xdut.xcore.xcore.xm2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcore.xm2.nsg13_hv_pmos[vdss])
  echo "iout_code$code = $&iout"
  echo "din_v_code$code = $&din"
  echo "dout_v_code$code = $&dout"
  echo "din_minus_dout_mv_code$code = $&offset_mv"
  echo "g_v_code$code = $&v(xdut.g)"
  echo "cg_v_code$code = $&v(xdut.cg)"
  echo "vcn_v_code$code = $&v(xdut.xcore.vcn)"
  echo "a_minus_g_mv_code$code = $&a_minus_g_mv"
  echo "m20_vds_over_vdsat_v_code$code = $&m20"
  echo "m21_vds_over_vdsat_v_code$code = $&m21"
  echo "m23_vds_over_vdsat_v_code$code = $&m23"
  echo "ota_inp_vsd_over_vdsat_v_code$code = $&ota_inp"
  echo "ota_inn_vsd_over_vdsat_v_code$code = $&ota_inn"
end
.endc
.end
