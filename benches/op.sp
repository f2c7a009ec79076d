* binbal op: saturation margin of every transistor, balun source levels
.include cells/binbal.spice

xdut rfin outp outn pd iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference, its own supply
vref vref 0 {vdd}
iref vref iref 100u
rref vref iref 1meg

vsrc src 0 dc 0
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
vpd pdsrc 0 0
rpd pdsrc pd 500

.control
op
let margin_min = 1e6
* saturated devices: vds - vdss in mV, and the least of them
foreach device xcore.xinput.xmn1 xcore.xbalun.xmsf xcore.xbalun.xmcs xcore.xbalun.xmsn xcore.xbalun.xmcn xbias.xmbn xbias.xmnp xbias.xmnl xbias.xmsr
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])) * 1e3
  echo "margin $device = $&margin mV"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach device xcore.xinput.xmp1 xbias.xmpd xbias.xmpl xbias.xmpg
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])) * 1e3
  echo "margin $device = $&margin mV"
  if margin < margin_min
    let margin_min = margin
  end
end
let headroom_min_mv = margin_min
echo "headroom_min_mv = $&headroom_min_mv"

* power-down switches are off or in triode when active, so they are listed without a bound
foreach device xcore.xswitch.xmbn1 xcore.xswitch.xmbn2 xcore.xswitch.xmcbn xcore.xswitch.xmcbg xcore.xswitch.xmcg xcore.xswitch.xmcsn xcore.xswitch.xmccn
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])) * 1e3
  echo "switch $device = $&margin mV"
end
foreach device xcore.xswitch.xmbp1 xcore.xswitch.xmbp2 xcore.xswitch.xmcbp xcore.xswitch.xmcgp
  let margin = (abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])) * 1e3
  echo "switch $device = $&margin mV"
end

* balun sources and bias lines
let outp_v = v(outp)
let outn_v = v(outn)
let sc_v = v(xdut.xcore.xbalun.sc)
let x_v = v(xdut.lfb)
let vbn_v = v(iref)
let vbp_v = v(xdut.vbp)
let vbg_v = v(xdut.vbg)
let vbg_headroom_v = v(vdd) - v(xdut.vbg)
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "sc_v = $&sc_v"
echo "x_v = $&x_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbg_v = $&vbg_v"
echo "vbg_headroom_v = $&vbg_headroom_v"

* supply current by block
let input_ma = @n.xdut.xcore.xinput.xmp1.nsg13_lv_pmos[ids] * 1e3
let follower_ma = @n.xdut.xcore.xbalun.xmsf.nsg13_lv_nmos[ids] * 1e3
let common_source_ma = @n.xdut.xcore.xbalun.xmcs.nsg13_lv_nmos[ids] * 1e3
let supply_ma = -i(vdd) * 1e3
echo "input_ma = $&input_ma"
echo "follower_ma = $&follower_ma"
echo "common_source_ma = $&common_source_ma"
echo "supply_ma = $&supply_ma"
.endc
.end
