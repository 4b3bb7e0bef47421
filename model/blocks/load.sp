model block: the bench load, R_L of four rhigh segments as R in each unit, with cload
.param cload=0.2p
Iac 0 top dc 0.5u ac 1
XR1 top r1 0 rhigh w=1.4u l=48.4u b=0
XR2 r1 r2 0 rhigh w=1.4u l=48.4u b=0
XR3 r2 r3 0 rhigh w=1.4u l=48.4u b=0
XR4 r3 0 0 rhigh w=1.4u l=48.4u b=0
C1 top 0 {cload}

.control
set num_threads=1
op
let r_ohm = v(top) / 0.5u
echo "resistor_ohm = $&r_ohm"
* well below the pole of R_L with its own capacitance
ac lin 1 100k 100k
let c_f = imag(1 / v(top)) / (2 * pi * 100k)
echo "load_capacitance_f = $&c_f"
.endc
.end
