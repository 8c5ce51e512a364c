* Drain capacitance of single devices against fin count

* hold each drain at half supply with a 1 V AC source on it
.subckt nprobe params: fins=1 gate=0
Vd d 0 dc {vdd/2} ac 1
Vg g 0 {gate}
Nd d g 0 0 nmos_rvt l=20n nfin={fins}
.ends nprobe
.subckt pprobe params: fins=1 gate=0
Vd d 0 dc {vdd/2} ac 1
Vg g 0 {gate}
Vs s 0 {vdd}
Nd d g s s pmos_rvt l=20n nfin={fins}
.ends pprobe

* devices off
Xn_nfin1 nprobe fins=1 gate=0
Xn_nfin2 nprobe fins=2 gate=0
Xn_nfin4 nprobe fins=4 gate=0
Xp_nfin1 pprobe fins=1 gate={vdd}
Xp_nfin2 pprobe fins=2 gate={vdd}
Xp_nfin4 pprobe fins=4 gate={vdd}

* devices on
Xn_on_nfin1 nprobe fins=1 gate={vdd}
Xn_on_nfin2 nprobe fins=2 gate={vdd}
Xn_on_nfin4 nprobe fins=4 gate={vdd}
Xp_on_nfin1 pprobe fins=1 gate=0
Xp_on_nfin2 pprobe fins=2 gate=0
Xp_on_nfin4 pprobe fins=4 gate=0

.control
set num_threads=1
ac lin 1 1g 1g

* read C = Im(I)/(2 pi f V) at the drain source, and at the gate source for the gate-drain part
let scale = 1e18 / (2 * pi * 1e9)
foreach probe n_nfin1 n_nfin2 n_nfin4 p_nfin1 p_nfin2 p_nfin4 n_on_nfin1 n_on_nfin2 n_on_nfin4 p_on_nfin1 p_on_nfin2 p_on_nfin4
  let cd = -imag(i(v.x{$probe}.vd)) * scale
  let cg = imag(i(v.x{$probe}.vg)) * scale
  let rest = cd - cg
  echo "cdrain_{$probe}_af = $&cd"
  echo "cgd_{$probe}_af = $&cg"
  echo "cdrain_less_cgd_{$probe}_af = $&rest"
end
.endc
.end
