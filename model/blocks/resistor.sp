model block: R, four rhigh segments as in each unit
Vtop top 0 0.1
XR1 top r1 0 rhigh w=1.4u l=48.4u b=0
XR2 r1 r2 0 rhigh w=1.4u l=48.4u b=0
XR3 r2 r3 0 rhigh w=1.4u l=48.4u b=0
XR4 r3 bot 0 rhigh w=1.4u l=48.4u b=0
Vbot bot 0 0
.control
set num_threads=1
op
let r_ohm = 0.1 / i(vbot)
echo "resistor_ohm = $&r_ohm"
.endc
.end
