* Spine gate against enable phase
.include ../spice/vcdl.sp

* control, band 2 at the short-delay preset
Vctrl vctrl 0 {0.59*vdd}
Vb0 b0 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 0
* The supply ramps from zero and the run starts from there, because with the line's repeated
* devices the operating point of the paths and their flops no longer converged at tt.
Vsup vsup 0 pwl(0 0 50p {vdd})

* reference at 2.86 GHz, one wide pulse that sets the floating band plates, then the clock
Vwarm0 ref_w0 0 pulse(0 {vdd} 100p 15p 15p 585p 100n)
Vclock0 ref_src0 ref_w0 pulse(0 {vdd} 856.25p 15p 15p 160p 350p)

* reference at 3.2 GHz, one wide pulse that sets the floating band plates, then the clock
Vwarm1 ref_w1 0 pulse(0 {vdd} 100p 15p 15p 585p 100n)
Vclock1 ref_src1 ref_w1 pulse(0 {vdd} 856.25p 15p 15p 141.25p 312.5p)

* Each path steps its enable up and then down at one phase, four line cycles apart, moves on
* one sixteenth of a cycle for the next pair, and at the end leaves it up, so that every
* crossing counted below exists and no measurement fails. A step reaches the gate within
* 2.3 cycles and the spine within 2.7 at every corner, so each has settled before the next.
* One path a frequency takes the sixteen phases in turn, which spares the start and tail of
* a path per phase.

* 2.86 GHz, enable phases 0 to 15 of 16 in turn
Ven0 en_src0 0 pwl(0 0 1690p 0 1710p {vdd} 3090p {vdd} 3110p 0 4511.875p 0 4531.875p {vdd} 5911.875p
+ {vdd} 5931.875p 0 7333.75p 0 7353.75p {vdd} 8733.75p {vdd} 8753.75p 0 10155.625p 0 10175.625p {vdd}
+ 11555.625p {vdd} 11575.625p 0 12977.5p 0 12997.5p {vdd} 14377.5p {vdd} 14397.5p 0 15799.375p 0
+ 15819.375p {vdd} 17199.375p {vdd} 17219.375p 0 18621.25p 0 18641.25p {vdd} 20021.25p {vdd}
+ 20041.25p 0 21443.125p 0 21463.125p {vdd} 22843.125p {vdd} 22863.125p 0 24265p 0 24285p {vdd}
+ 25665p {vdd} 25685p 0 27086.875p 0 27106.875p {vdd} 28486.875p {vdd} 28506.875p 0 29908.75p 0
+ 29928.75p {vdd} 31308.75p {vdd} 31328.75p 0 32730.625p 0 32750.625p {vdd} 34130.625p {vdd}
+ 34150.625p 0 35552.5p 0 35572.5p {vdd} 36952.5p {vdd} 36972.5p 0 38374.375p 0 38394.375p {vdd}
+ 39774.375p {vdd} 39794.375p 0 41196.25p 0 41216.25p {vdd} 42596.25p {vdd} 42616.25p 0 44018.125p 0
+ 44038.125p {vdd} 45418.125p {vdd} 45438.125p 0 46840p 0 46860p {vdd})
Ren0 en_src0 en0 1k
Rsrc0 ref_src0 ref_in0 50
Xrxref0 ref_in0 ref0 vsup 0 rx
Xline0 ref0 line0 tap2_0 tap4_0 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf0 line0 en0 spine0 gate_on0 vsup 0 obuf
Cspine0 spine0 0 100f
Xrxfb0 spine0 fb0 vsup 0 rx
Cdeta0 ref0 0 1f
Cdetb0 fb0 0 1f

* 3.2 GHz, enable phases 0 to 15 of 16 in turn
Ven1 en_src1 0 pwl(0 0 1690p 0 1710p {vdd} 2940p {vdd} 2960p 0 4209.53125p 0 4229.53125p {vdd}
+ 5459.53125p {vdd} 5479.53125p 0 6729.0625p 0 6749.0625p {vdd} 7979.0625p {vdd} 7999.0625p 0
+ 9248.59375p 0 9268.59375p {vdd} 10498.59375p {vdd} 10518.59375p 0 11768.125p 0 11788.125p {vdd}
+ 13018.125p {vdd} 13038.125p 0 14287.65625p 0 14307.65625p {vdd} 15537.65625p {vdd} 15557.65625p 0
+ 16807.1875p 0 16827.1875p {vdd} 18057.1875p {vdd} 18077.1875p 0 19326.71875p 0 19346.71875p {vdd}
+ 20576.71875p {vdd} 20596.71875p 0 21846.25p 0 21866.25p {vdd} 23096.25p {vdd} 23116.25p 0
+ 24365.78125p 0 24385.78125p {vdd} 25615.78125p {vdd} 25635.78125p 0 26885.3125p 0 26905.3125p {vdd}
+ 28135.3125p {vdd} 28155.3125p 0 29404.84375p 0 29424.84375p {vdd} 30654.84375p {vdd} 30674.84375p 0
+ 31924.375p 0 31944.375p {vdd} 33174.375p {vdd} 33194.375p 0 34443.90625p 0 34463.90625p {vdd}
+ 35693.90625p {vdd} 35713.90625p 0 36963.4375p 0 36983.4375p {vdd} 38213.4375p {vdd} 38233.4375p 0
+ 39482.96875p 0 39502.96875p {vdd} 40732.96875p {vdd} 40752.96875p 0 42002.5p 0 42022.5p {vdd})
Ren1 en_src1 en1 1k
Rsrc1 ref_src1 ref_in1 50
Xrxref1 ref_in1 ref1 vsup 0 rx
Xline1 ref1 line1 tap2_1 tap4_1 vctrl b0 b1 b2 vsup 0 vcdl
Xbuf1 line1 en1 spine1 gate_on1 vsup 0 obuf
Cspine1 spine1 0 100f
Xrxfb1 spine1 fb1 vsup 0 rx
Cdeta1 ref1 0 1f
Cdetb1 fb1 0 1f

.csparam vdd={vdd}
.control
set num_threads=1
let half = vdd/2
let floor_v = 0.1*vdd

* keep only the waves that are measured
save v(ref1) v(line1) v(spine0) v(spine1)

* The last crossing read is the spine rise after 133 periods at 2.86 GHz, near 48.2 ns,
* so the run stops at 48.71 ns. A measure past the end would fail and void the run.
* Steps of up to 2 ps read every width within 0.15 ps and the peak within 1.1 mV of 1 ps steps
* at tt and ss.
tran 2p 48.71n 0 2p uic

* print the transient's CPU time
rusage time
let start = 1.7e-09
let min_high = 1
let min_low = 1
let min_peak = 1

* measure the line delay with the gate open, 3.2 GHz
meas tran tref when v(ref1)=$&half rise=8
meas tran tline when v(line1)=$&half rise=8
meas tran tref_f when v(ref1)=$&half fall=8
meas tran tline_f when v(line1)=$&half fall=8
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
  * place cycle boundaries in the middle of the spine's low half, from the tail
  let late = start + 133*period
  meas tran ts when v(spine$f)=$&half rise=1 td=$&late
  let base = ts - period/4
  let j = 0
  repeat 32
    * take the four cycles from the boundary before the enable edge
    * A cycle whose peak stays below floor_v holds no pulse.
    let phase = floor(j/2)
    let te = start + 4*period*j + phase*period/16
    let rs = base + floor((te - base)/period)*period
    let re = rs + 4*period
    let m = 0
    repeat 4
      let a = rs + m*period
      let b = a + period
      meas tran pk max v(spine$f) from=$&a to=$&b
      if pk > floor_v
        if pk < f_peak
          let f_peak = pk
        end
      end
      let m = m + 1
    end
    * pair crossings into pulses
    let last_fall = 0
    foreach n 1 2 3 4
      meas tran tr when v(spine$f)=$&half rise=$n td=$&rs
      meas tran tf when v(spine$f)=$&half fall=$n td=$&rs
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
