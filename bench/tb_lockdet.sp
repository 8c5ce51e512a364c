* lock detector testbench
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.param period=312.5p

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* swept case: fb offset set by the sweep below
Vref refsrc 0 pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
Rref refsrc ref 50
Vfb fbsrc 0 pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
Rfb fbsrc fb 50
Xsweep ref fb 0 0 fine coarse harm vdd 0 lockdet
Ch harm 0 0.5f
Cf fine 0 0.5f
Cc coarse 0 0.5f

* sliding case: fb runs 1 ps a cycle slower, from -80 ps
Vrefs refssrc 0 pulse(0 {vdd} 100p 15p 15p {period/2-15p} {period})
Rrefs refssrc refs 50
Vfbs fbssrc 0 pulse(0 {vdd} 20p 15p 15p {period/2-14.5p} {period+1p})
Rfbs fbssrc fbs 50
Xslide refs fbs 0 0 fines coarses harms vdds 0 lockdet
Chs harms 0 0.5f
Cfs fines 0 0.5f
Ccs coarses 0 0.5f

.control
set num_threads=1

* sliding run: a window edge is where the latched output changes
tran 1p 53n 0 1p uic
meas tran t_fine_on when v(fines)=$&vhalf rise=1 td=1n
meas tran t_fine_off when v(fines)=$&vhalf fall=1 td=$&t_fine_on
meas tran t_coarse_on when v(coarses)=$&vhalf rise=1 td=1n
meas tran t_coarse_off when v(coarses)=$&vhalf fall=1 td=$&t_coarse_on
let cycle = 312.5e-12
let edges = vector(4)
let edges[0] = t_fine_on
let edges[1] = t_fine_off
let edges[2] = t_coarse_on
let edges[3] = t_coarse_off
let sample = floor((edges - 100e-12) / cycle - 0.5)
let offset_ps = -80 + sample - 0.5
let fine_early_edge_ps = offset_ps[0]
let fine_late_edge_ps = offset_ps[1]
let coarse_early_edge_ps = offset_ps[2]
let coarse_late_edge_ps = offset_ps[3]
print fine_early_edge_ps fine_late_edge_ps coarse_early_edge_ps coarse_late_edge_ps

* supply power at 3.2 GHz, window closed and open
meas tran idd_out avg i(vdds) from=1.35n to=4.475n
meas tran idd_in avg i(vdds) from=23.35n to=26.475n
let power_uw_outside = -1e6 * idd_out * vsupply
let power_uw_inside = -1e6 * idd_in * vsupply
print power_uw_outside power_uw_inside

* sweep of the fb offset in 5 ps steps, latched outputs read before the seventh ref edge
set fine_prev = -1
set coarse_prev = -1
foreach shift -80 -75 -70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80
  let td_fb = 100e-12 + $shift * 1e-12
  alter @vfb[pulse] = [ 0 $&vsupply $&td_fb 15p 15p 141.25p 312.5p ]
  tran 1p 2.0n 0 1p uic
  meas tran fine_v find v(fine) at=1.95n
  meas tran coarse_v find v(coarse) at=1.95n
  let fine_bit = fine_v gt vhalf
  let coarse_bit = coarse_v gt vhalf
  let edge = $shift - 2.5
  echo "case offset_ps = $shift in_fine = $&fine_bit in_coarse = $&coarse_bit"
  if $fine_prev ge 0
    if fine_bit gt $fine_prev
      echo "sweep_fine_early_edge_ps = $&edge"
    end
    if fine_bit lt $fine_prev
      echo "sweep_fine_late_edge_ps = $&edge"
    end
    if coarse_bit gt $coarse_prev
      echo "sweep_coarse_early_edge_ps = $&edge"
    end
    if coarse_bit lt $coarse_prev
      echo "sweep_coarse_late_edge_ps = $&edge"
    end
  end
  set fine_prev = "$&fine_bit"
  set coarse_prev = "$&coarse_bit"
end
.endc
.end
