* Line loop delay, open loop, one path per band

* enable and control
Ven en 0 {vdd}
Vctrl vctrl 0 {0.32*vdd}

* reference, one wide pulse that sets the floating band plates, then the clock
Vwarm ref_w 0 pulse(0 {vdd} 100p 15p 15p 585p 100n)
Vclock ref_src ref_w pulse(0 {vdd} 856.25p 15p 15p 141.25p 312.5p)

* band 0
Vb0_0 b0_0 0 {0*vdd}
Vb0_1 b0_1 0 {0*vdd}
Vb0_2 b0_2 0 {0*vdd}
* own supplies, for power
Vrx0 vdd_rx0 0 {vdd}
Vline0 vdd_line0 0 {vdd}
Vbuf0 vdd_buf0 0 {vdd}
Rsrc0 ref_src ref_in0 50
Xrxref0 ref_in0 ref0 vdd_rx0 0 rx
Xline0 ref0 line0 tap2_0 tap4_0 vctrl b0_0 b0_1 b0_2 vdd_line0 0 vcdl
Xbuf0 line0 en spine0 gate_on0 vdd_buf0 0 obuf
Cspine0 spine0 0 100f
Xrxfb0 spine0 fb0 vdd_rx0 0 rx
* detector inputs
Cdet0a ref0 0 1f
Cdet0b fb0 0 1f

* band 1
Vb1_0 b1_0 0 {1*vdd}
Vb1_1 b1_1 0 {0*vdd}
Vb1_2 b1_2 0 {0*vdd}
* own supplies, for power
Vrx1 vdd_rx1 0 {vdd}
Vline1 vdd_line1 0 {vdd}
Vbuf1 vdd_buf1 0 {vdd}
Rsrc1 ref_src ref_in1 50
Xrxref1 ref_in1 ref1 vdd_rx1 0 rx
Xline1 ref1 line1 tap2_1 tap4_1 vctrl b1_0 b1_1 b1_2 vdd_line1 0 vcdl
Xbuf1 line1 en spine1 gate_on1 vdd_buf1 0 obuf
Cspine1 spine1 0 100f
Xrxfb1 spine1 fb1 vdd_rx1 0 rx
* detector inputs
Cdet1a ref1 0 1f
Cdet1b fb1 0 1f

* band 2
Vb2_0 b2_0 0 {0*vdd}
Vb2_1 b2_1 0 {1*vdd}
Vb2_2 b2_2 0 {0*vdd}
* own supplies, for power
Vrx2 vdd_rx2 0 {vdd}
Vline2 vdd_line2 0 {vdd}
Vbuf2 vdd_buf2 0 {vdd}
Rsrc2 ref_src ref_in2 50
Xrxref2 ref_in2 ref2 vdd_rx2 0 rx
Xline2 ref2 line2 tap2_2 tap4_2 vctrl b2_0 b2_1 b2_2 vdd_line2 0 vcdl
Xbuf2 line2 en spine2 gate_on2 vdd_buf2 0 obuf
Cspine2 spine2 0 100f
Xrxfb2 spine2 fb2 vdd_rx2 0 rx
* detector inputs
Cdet2a ref2 0 1f
Cdet2b fb2 0 1f

* band 3
Vb3_0 b3_0 0 {1*vdd}
Vb3_1 b3_1 0 {1*vdd}
Vb3_2 b3_2 0 {0*vdd}
* own supplies, for power
Vrx3 vdd_rx3 0 {vdd}
Vline3 vdd_line3 0 {vdd}
Vbuf3 vdd_buf3 0 {vdd}
Rsrc3 ref_src ref_in3 50
Xrxref3 ref_in3 ref3 vdd_rx3 0 rx
Xline3 ref3 line3 tap2_3 tap4_3 vctrl b3_0 b3_1 b3_2 vdd_line3 0 vcdl
Xbuf3 line3 en spine3 gate_on3 vdd_buf3 0 obuf
Cspine3 spine3 0 100f
Xrxfb3 spine3 fb3 vdd_rx3 0 rx
* detector inputs
Cdet3a ref3 0 1f
Cdet3b fb3 0 1f

* band 4
Vb4_0 b4_0 0 {0*vdd}
Vb4_1 b4_1 0 {0*vdd}
Vb4_2 b4_2 0 {1*vdd}
* own supplies, for power
Vrx4 vdd_rx4 0 {vdd}
Vline4 vdd_line4 0 {vdd}
Vbuf4 vdd_buf4 0 {vdd}
Rsrc4 ref_src ref_in4 50
Xrxref4 ref_in4 ref4 vdd_rx4 0 rx
Xline4 ref4 line4 tap2_4 tap4_4 vctrl b4_0 b4_1 b4_2 vdd_line4 0 vcdl
Xbuf4 line4 en spine4 gate_on4 vdd_buf4 0 obuf
Cspine4 spine4 0 100f
Xrxfb4 spine4 fb4 vdd_rx4 0 rx
* detector inputs
Cdet4a ref4 0 1f
Cdet4b fb4 0 1f

* band 5
Vb5_0 b5_0 0 {1*vdd}
Vb5_1 b5_1 0 {0*vdd}
Vb5_2 b5_2 0 {1*vdd}
* own supplies, for power
Vrx5 vdd_rx5 0 {vdd}
Vline5 vdd_line5 0 {vdd}
Vbuf5 vdd_buf5 0 {vdd}
Rsrc5 ref_src ref_in5 50
Xrxref5 ref_in5 ref5 vdd_rx5 0 rx
Xline5 ref5 line5 tap2_5 tap4_5 vctrl b5_0 b5_1 b5_2 vdd_line5 0 vcdl
Xbuf5 line5 en spine5 gate_on5 vdd_buf5 0 obuf
Cspine5 spine5 0 100f
Xrxfb5 spine5 fb5 vdd_rx5 0 rx
* detector inputs
Cdet5a ref5 0 1f
Cdet5b fb5 0 1f

* band 6
Vb6_0 b6_0 0 {0*vdd}
Vb6_1 b6_1 0 {1*vdd}
Vb6_2 b6_2 0 {1*vdd}
* own supplies, for power
Vrx6 vdd_rx6 0 {vdd}
Vline6 vdd_line6 0 {vdd}
Vbuf6 vdd_buf6 0 {vdd}
Rsrc6 ref_src ref_in6 50
Xrxref6 ref_in6 ref6 vdd_rx6 0 rx
Xline6 ref6 line6 tap2_6 tap4_6 vctrl b6_0 b6_1 b6_2 vdd_line6 0 vcdl
Xbuf6 line6 en spine6 gate_on6 vdd_buf6 0 obuf
Cspine6 spine6 0 100f
Xrxfb6 spine6 fb6 vdd_rx6 0 rx
* detector inputs
Cdet6a ref6 0 1f
Cdet6b fb6 0 1f

* band 7
Vb7_0 b7_0 0 {1*vdd}
Vb7_1 b7_1 0 {1*vdd}
Vb7_2 b7_2 0 {1*vdd}
* own supplies, for power
Vrx7 vdd_rx7 0 {vdd}
Vline7 vdd_line7 0 {vdd}
Vbuf7 vdd_buf7 0 {vdd}
Rsrc7 ref_src ref_in7 50
Xrxref7 ref_in7 ref7 vdd_rx7 0 rx
Xline7 ref7 line7 tap2_7 tap4_7 vctrl b7_0 b7_1 b7_2 vdd_line7 0 vcdl
Xbuf7 line7 en spine7 gate_on7 vdd_buf7 0 obuf
Cspine7 spine7 0 100f
Xrxfb7 spine7 fb7 vdd_rx7 0 rx
* detector inputs
Cdet7a ref7 0 1f
Cdet7b fb7 0 1f

* gate check, band 0, en toggled at four phases of the clock
Vbg_0 bg_0 0 0
Vbg_1 bg_1 0 0
Vbg_2 bg_2 0 0
Vrxg vdd_rxg 0 {vdd}
Vlineg vdd_lineg 0 {vdd}
Vbufg vdd_bufg 0 {vdd}
Veng en_src 0 pwl(0 0 1200p 0 1215p {vdd} 1903p {vdd} 1918p 0 2294p 0 2309p {vdd} 2997p {vdd} 3012p 0)
Reng en_src eng 1k
Rsrcg ref_src ref_ing 50
Xrxrefg ref_ing refg vdd_rxg 0 rx
Xlineg refg lineg tap2_g tap4_g vctrl bg_0 bg_1 bg_2 vdd_lineg 0 vcdl
Xbufg lineg eng spineg gate_ong vdd_bufg 0 obuf
Cspineg spineg 0 100f

.csparam vdd={vdd}
.control
set num_threads=1
let levels = vector(7)
let levels[0] = 0.32
let levels[1] = 0.40
let levels[2] = 0.60
let levels[3] = 0.64
let levels[4] = 0.32
let levels[5] = 0.64
let levels[6] = 0
let half = vdd/2
let lo = 0.2*vdd
let hi = 0.8*vdd
let period = 312.5e-12
let runs = 0
repeat 7
  if runs = 4
    * 2.0 GHz for the long bands, which swallow 3.2 GHz pulses
    let period = 500e-12
    alter @vclock[pulse] = [ 0 $&vdd 950p 15p 15p 235p 500p ]
  end
  let level = levels[runs]
  let vc = level*vdd
  alter vctrl dc = $&vc
  let tstop = 0.8e-9 + 7*period + 0.1e-9
  if runs = 0
    * the gate check needs two more cycles
    let tstop = 0.8e-9 + 9*period + 0.1e-9
  end
  tran 0.5p $&tstop 0 1p
  let tedge = 0.7e-9 + period/2 + 3*period
  let tend = tedge + 3*period
  let p_ps = period*1e12
  let mv = vc*1000
  meas tran irx avg i(vrx0) from=$&tedge to=$&tend
  meas tran iline avg i(vline0) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf0) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref0)=$&half rise=5
    meas tran tif when v(ref0)=$&half fall=5
    meas tran tor when v(fb0)=$&half rise=5
    meas tran tof when v(fb0)=$&half fall=5
    meas tran tsr when v(spine0)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine0)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine0)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine0)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band0 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band0 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx1) from=$&tedge to=$&tend
  meas tran iline avg i(vline1) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf1) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref1)=$&half rise=5
    meas tran tif when v(ref1)=$&half fall=5
    meas tran tor when v(fb1)=$&half rise=5
    meas tran tof when v(fb1)=$&half fall=5
    meas tran tsr when v(spine1)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine1)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine1)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine1)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band1 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band1 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx2) from=$&tedge to=$&tend
  meas tran iline avg i(vline2) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf2) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref2)=$&half rise=5
    meas tran tif when v(ref2)=$&half fall=5
    meas tran tor when v(fb2)=$&half rise=5
    meas tran tof when v(fb2)=$&half fall=5
    meas tran tsr when v(spine2)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine2)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine2)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine2)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band2 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band2 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx3) from=$&tedge to=$&tend
  meas tran iline avg i(vline3) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf3) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref3)=$&half rise=5
    meas tran tif when v(ref3)=$&half fall=5
    meas tran tor when v(fb3)=$&half rise=5
    meas tran tof when v(fb3)=$&half fall=5
    meas tran tsr when v(spine3)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine3)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine3)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine3)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band3 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band3 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx4) from=$&tedge to=$&tend
  meas tran iline avg i(vline4) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf4) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref4)=$&half rise=5
    meas tran tif when v(ref4)=$&half fall=5
    meas tran tor when v(fb4)=$&half rise=5
    meas tran tof when v(fb4)=$&half fall=5
    meas tran tsr when v(spine4)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine4)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine4)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine4)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band4 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band4 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx5) from=$&tedge to=$&tend
  meas tran iline avg i(vline5) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf5) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref5)=$&half rise=5
    meas tran tif when v(ref5)=$&half fall=5
    meas tran tor when v(fb5)=$&half rise=5
    meas tran tof when v(fb5)=$&half fall=5
    meas tran tsr when v(spine5)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine5)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine5)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine5)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band5 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band5 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx6) from=$&tedge to=$&tend
  meas tran iline avg i(vline6) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf6) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref6)=$&half rise=5
    meas tran tif when v(ref6)=$&half fall=5
    meas tran tor when v(fb6)=$&half rise=5
    meas tran tof when v(fb6)=$&half fall=5
    meas tran tsr when v(spine6)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine6)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine6)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine6)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band6 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band6 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  meas tran irx avg i(vrx7) from=$&tedge to=$&tend
  meas tran iline avg i(vline7) from=$&tedge to=$&tend
  meas tran ibuf avg i(vbuf7) from=$&tedge to=$&tend
  let toggle_pct = -100*ibuf*period/(100e-15*vdd)
  if toggle_pct > 80
    meas tran tir when v(ref7)=$&half rise=5
    meas tran tif when v(ref7)=$&half fall=5
    meas tran tor when v(fb7)=$&half rise=5
    meas tran tof when v(fb7)=$&half fall=5
    meas tran tsr when v(spine7)=$&half rise=1 td=$&tir
    meas tran tsf when v(spine7)=$&half fall=1 td=$&tsr
    meas tran tslo when v(spine7)=$&lo rise=1 td=$&tsf
    meas tran tshi when v(spine7)=$&hi rise=1 td=$&tslo
    let rise_ps = 1e12*(tor - tir)
    let fall_ps = 1e12*(tof - tif)
    let duty_pct = 100*(tsf - tsr)/period
    let edge_ps = 1e12*(tshi - tslo)
    let power_uw = -1e6*vdd*(irx + iline + ibuf)
    let line_uw = -1e6*vdd*iline
    let buf_uw = -1e6*vdd*ibuf
    echo band7 vctrl_mv = $&mv period_ps = $&p_ps rise_ps = $&rise_ps fall_ps = $&fall_ps duty_pct = $&duty_pct edge_ps = $&edge_ps power_uw = $&power_uw line_uw = $&line_uw buf_uw = $&buf_uw

  else
    echo band7 vctrl_mv = $&mv period_ps = $&p_ps swallowed, spine charge per cycle in percent of C*vdd toggle_pct = $&toggle_pct
  end
  if runs = 0
    meas tran gate_off_max max v(spineg) from=0 to=1200p
    meas tran line_on1 find v(lineg) at=1207p
    meas tran line_off1 find v(lineg) at=1910p
    meas tran line_on2 find v(lineg) at=2301p
    meas tran line_off2 find v(lineg) at=3004p
    meas tran gr1 when v(spineg)=$&half rise=1
    meas tran gf1 when v(spineg)=$&half fall=1
    meas tran gr2 when v(spineg)=$&half rise=2
    meas tran gf2 when v(spineg)=$&half fall=2
    meas tran gr3 when v(spineg)=$&half rise=3
    meas tran gf3 when v(spineg)=$&half fall=3
    meas tran gr4 when v(spineg)=$&half rise=4
    meas tran gf4 when v(spineg)=$&half fall=4
    let width_min = gf1 - gr1
    if gf2 - gr2 < width_min
      let width_min = gf2 - gr2
    end
    if gf3 - gr3 < width_min
      let width_min = gf3 - gr3
    end
    if gf4 - gr4 < width_min
      let width_min = gf4 - gr4
    end
    let gate_off_mv = 1000*gate_off_max
    let width_min_pct = 100*width_min/period
    echo gate line_v_at_enable_rises = $&line_on1 $&line_on2 line_v_at_enable_falls = $&line_off1 $&line_off2
    echo gate spine_max_before_enable_mv = $&gate_off_mv narrowest_spine_pulse_pct = $&width_min_pct
  end
  let runs = runs + 1
end
.endc

.end
