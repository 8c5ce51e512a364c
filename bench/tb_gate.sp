* Spine gate against enable phase
.include ../spice/vcdl.sp

* control, band 2 at the short-delay preset
Vctrl vctrl 0 {0.59*vdd}
Vb0 b0 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 0
* The supply ramps from zero and the run starts from there, because with the line's repeated
* devices the operating point of eight paths and their flops no longer converged at tt.
Vsup vsup 0 pwl(0 0 50p {vdd})

* reference at 2.86 GHz, one wide pulse that sets the floating band plates, then the clock
Vwarm0 ref_w0 0 pulse(0 {vdd} 100p 15p 15p 585p 100n)
Vclock0 ref_src0 ref_w0 pulse(0 {vdd} 856.25p 15p 15p 160p 350p)

* reference at 3.2 GHz, one wide pulse that sets the floating band plates, then the clock
Vwarm1 ref_w1 0 pulse(0 {vdd} 100p 15p 15p 585p 100n)
Vclock1 ref_src1 ref_w1 pulse(0 {vdd} 856.25p 15p 15p 141.25p 312.5p)

* Each path steps its enable up and down five line cycles apart at four phases, then
* leaves it up, so that every crossing counted below exists and no measurement fails.

* 2.86 GHz, enable phases 0, 4, 8 and 12 of 16
Ven00 en_src00 0 pwl(0 0 1690p 0 1710p {vdd} 3440p {vdd} 3460p 0 5277.5p 0 5297.5p {vdd} 7027.5p {vdd} 7047.5p 0 8865p 0 8885p {vdd} 10615p {vdd} 10635p 0 12452.5p 0 12472.5p {vdd} 14202.5p {vdd} 14222.5p 0 15952.5p 0 15972.5p {vdd})
Ren00 en_src00 en00 1k
Rsrc00 ref_src0 ref_in00 50
Xrxref00 ref_in00 ref00 vsup 0 rx
Xline00 ref00 line00 tap2_00 tap4_00 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf00 line00 en00 spine00 gate_on00 vsup 0 obuf
Cspine00 spine00 0 100f
Xrxfb00 spine00 fb00 vsup 0 rx
Cdeta00 ref00 0 1f
Cdetb00 fb00 0 1f

* 2.86 GHz, enable phases 1, 5, 9 and 13 of 16
Ven01 en_src01 0 pwl(0 0 1711.88p 0 1731.88p {vdd} 3461.88p {vdd} 3481.88p 0 5299.38p 0 5319.38p {vdd} 7049.38p {vdd} 7069.38p 0 8886.88p 0 8906.88p {vdd} 10636.9p {vdd} 10656.9p 0 12474.4p 0 12494.4p {vdd} 14224.4p {vdd} 14244.4p 0 15974.4p 0 15994.4p {vdd})
Ren01 en_src01 en01 1k
Rsrc01 ref_src0 ref_in01 50
Xrxref01 ref_in01 ref01 vsup 0 rx
Xline01 ref01 line01 tap2_01 tap4_01 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf01 line01 en01 spine01 gate_on01 vsup 0 obuf
Cspine01 spine01 0 100f
Xrxfb01 spine01 fb01 vsup 0 rx
Cdeta01 ref01 0 1f
Cdetb01 fb01 0 1f

* 2.86 GHz, enable phases 2, 6, 10 and 14 of 16
Ven02 en_src02 0 pwl(0 0 1733.75p 0 1753.75p {vdd} 3483.75p {vdd} 3503.75p 0 5321.25p 0 5341.25p {vdd} 7071.25p {vdd} 7091.25p 0 8908.75p 0 8928.75p {vdd} 10658.8p {vdd} 10678.8p 0 12496.2p 0 12516.2p {vdd} 14246.2p {vdd} 14266.2p 0 15996.2p 0 16016.2p {vdd})
Ren02 en_src02 en02 1k
Rsrc02 ref_src0 ref_in02 50
Xrxref02 ref_in02 ref02 vsup 0 rx
Xline02 ref02 line02 tap2_02 tap4_02 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf02 line02 en02 spine02 gate_on02 vsup 0 obuf
Cspine02 spine02 0 100f
Xrxfb02 spine02 fb02 vsup 0 rx
Cdeta02 ref02 0 1f
Cdetb02 fb02 0 1f

* 2.86 GHz, enable phases 3, 7, 11 and 15 of 16
Ven03 en_src03 0 pwl(0 0 1755.62p 0 1775.62p {vdd} 3505.62p {vdd} 3525.62p 0 5343.12p 0 5363.12p {vdd} 7093.12p {vdd} 7113.12p 0 8930.62p 0 8950.62p {vdd} 10680.6p {vdd} 10700.6p 0 12518.1p 0 12538.1p {vdd} 14268.1p {vdd} 14288.1p 0 16018.1p 0 16038.1p {vdd})
Ren03 en_src03 en03 1k
Rsrc03 ref_src0 ref_in03 50
Xrxref03 ref_in03 ref03 vsup 0 rx
Xline03 ref03 line03 tap2_03 tap4_03 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf03 line03 en03 spine03 gate_on03 vsup 0 obuf
Cspine03 spine03 0 100f
Xrxfb03 spine03 fb03 vsup 0 rx
Cdeta03 ref03 0 1f
Cdetb03 fb03 0 1f

* 3.2 GHz, enable phases 0, 4, 8 and 12 of 16
Ven10 en_src10 0 pwl(0 0 1690p 0 1710p {vdd} 3252.5p {vdd} 3272.5p 0 4893.12p 0 4913.12p {vdd} 6455.62p {vdd} 6475.62p 0 8096.25p 0 8116.25p {vdd} 9658.75p {vdd} 9678.75p 0 11299.4p 0 11319.4p {vdd} 12861.9p {vdd} 12881.9p 0 14424.4p 0 14444.4p {vdd})
Ren10 en_src10 en10 1k
Rsrc10 ref_src1 ref_in10 50
Xrxref10 ref_in10 ref10 vsup 0 rx
Xline10 ref10 line10 tap2_10 tap4_10 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf10 line10 en10 spine10 gate_on10 vsup 0 obuf
Cspine10 spine10 0 100f
Xrxfb10 spine10 fb10 vsup 0 rx
Cdeta10 ref10 0 1f
Cdetb10 fb10 0 1f

* 3.2 GHz, enable phases 1, 5, 9 and 13 of 16
Ven11 en_src11 0 pwl(0 0 1709.53p 0 1729.53p {vdd} 3272.03p {vdd} 3292.03p 0 4912.66p 0 4932.66p {vdd} 6475.16p {vdd} 6495.16p 0 8115.78p 0 8135.78p {vdd} 9678.28p {vdd} 9698.28p 0 11318.9p 0 11338.9p {vdd} 12881.4p {vdd} 12901.4p 0 14443.9p 0 14463.9p {vdd})
Ren11 en_src11 en11 1k
Rsrc11 ref_src1 ref_in11 50
Xrxref11 ref_in11 ref11 vsup 0 rx
Xline11 ref11 line11 tap2_11 tap4_11 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf11 line11 en11 spine11 gate_on11 vsup 0 obuf
Cspine11 spine11 0 100f
Xrxfb11 spine11 fb11 vsup 0 rx
Cdeta11 ref11 0 1f
Cdetb11 fb11 0 1f

* 3.2 GHz, enable phases 2, 6, 10 and 14 of 16
Ven12 en_src12 0 pwl(0 0 1729.06p 0 1749.06p {vdd} 3291.56p {vdd} 3311.56p 0 4932.19p 0 4952.19p {vdd} 6494.69p {vdd} 6514.69p 0 8135.31p 0 8155.31p {vdd} 9697.81p {vdd} 9717.81p 0 11338.4p 0 11358.4p {vdd} 12900.9p {vdd} 12920.9p 0 14463.4p 0 14483.4p {vdd})
Ren12 en_src12 en12 1k
Rsrc12 ref_src1 ref_in12 50
Xrxref12 ref_in12 ref12 vsup 0 rx
Xline12 ref12 line12 tap2_12 tap4_12 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf12 line12 en12 spine12 gate_on12 vsup 0 obuf
Cspine12 spine12 0 100f
Xrxfb12 spine12 fb12 vsup 0 rx
Cdeta12 ref12 0 1f
Cdetb12 fb12 0 1f

* 3.2 GHz, enable phases 3, 7, 11 and 15 of 16
Ven13 en_src13 0 pwl(0 0 1748.59p 0 1768.59p {vdd} 3311.09p {vdd} 3331.09p 0 4951.72p 0 4971.72p {vdd} 6514.22p {vdd} 6534.22p 0 8154.84p 0 8174.84p {vdd} 9717.34p {vdd} 9737.34p 0 11358p 0 11378p {vdd} 12920.5p {vdd} 12940.5p 0 14483p 0 14503p {vdd})
Ren13 en_src13 en13 1k
Rsrc13 ref_src1 ref_in13 50
Xrxref13 ref_in13 ref13 vsup 0 rx
Xline13 ref13 line13 tap2_13 tap4_13 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf13 line13 en13 spine13 gate_on13 vsup 0 obuf
Cspine13 spine13 0 100f
Xrxfb13 spine13 fb13 vsup 0 rx
Cdeta13 ref13 0 1f
Cdetb13 fb13 0 1f

.csparam vdd={vdd}
.control
set num_threads=1
let half = vdd/2
let floor_v = 0.1*vdd

* keep only the waves that are measured
save v(ref10) v(line10) v(spine00) v(spine01) v(spine02) v(spine03) v(spine10) v(spine11) v(spine12) v(spine13)

* The last crossing read is the spine rise after 45 periods at 2.86 GHz, near 17.6 ns, so the run
* stops at 17.9 ns. A measure past the end would fail and void the run.
* Steps of up to 2 ps read every width within 0.1 ps and the peak within 1 mV of 1 ps steps at tt,
* for about half the CPU.
tran 2p 17.9n 0 2p uic

* print the transient's CPU time
rusage time
let start = 1.7e-09
let min_high = 1
let min_low = 1
let min_peak = 1

* measure the line delay with the gate open, 3.2 GHz
meas tran tref when v(ref10)=$&half rise=8
meas tran tline when v(line10)=$&half rise=8
meas tran tref_f when v(ref10)=$&half fall=8
meas tran tline_f when v(line10)=$&half fall=8
let rise_ps = 1e12*(tline - tref)
let fall_ps = 1e12*(tline_f - tref_f)
echo line_rise_ps = $&rise_ps line_fall_ps = $&fall_ps

let periods = vector(2)
let periods[0] = 3.5e-10
let periods[1] = 3.125e-10
foreach f 0 1
  let period = periods[$f]
  let f_high = 1
  let f_low = 1
  let f_peak = 1
  foreach p 0 1 2 3
    * place cycle boundaries in the middle of the spine's low half, from the tail
    let late = start + 45*period
    meas tran ts when v(spine$f$p)=$&half rise=1 td=$&late
    let base = ts - period/4
    let j = 0
    repeat 8
      * take the five cycles from the boundary before the enable edge
      * A cycle whose peak stays below floor_v holds no pulse.
      let phase = $p + 4*floor(j/2)
      let te = start + 5*period*j + phase*period/16
      let rs = base + floor((te - base)/period)*period
      let re = rs + 5*period
      let m = 0
      repeat 5
        let a = rs + m*period
        let b = a + period
        meas tran pk max v(spine$f$p) from=$&a to=$&b
        if pk > floor_v
          if pk < f_peak
            let f_peak = pk
          end
        end
        let m = m + 1
      end
      * pair crossings into pulses
      let last_fall = 0
      foreach n 1 2 3 4 5
        meas tran tr when v(spine$f$p)=$&half rise=$n td=$&rs
        meas tran tf when v(spine$f$p)=$&half fall=$n td=$&rs
        if tr < re
          if tf - tr < f_high
            let f_high = tf - tr
          end
          if last_fall > 0
            if tr - last_fall < f_low
              let f_low = tr - last_fall
            end
          end
        end
        let last_fall = tf
      end
      let j = j + 1
    end
  end
  let p_ps = 1e12*period
  let high_ps = 1e12*f_high
  let low_ps = 1e12*f_low
  echo period_ps = $&p_ps high_ps = $&high_ps low_ps = $&low_ps peak_v = $&f_peak
  if f_high < min_high
    let min_high = f_high
  end
  if f_low < min_low
    let min_low = f_low
  end
  if f_peak < min_peak
    let min_peak = f_peak
  end
end
let min_high_ps = 1e12*min_high
let min_low_ps = 1e12*min_low
echo min_high_ps = $&min_high_ps
echo min_low_ps = $&min_low_ps
echo min_peak_v = $&min_peak
.endc

.end
