MIM capacitor mismatch against mult and mf

* Three equal capacitors, one plain, one with mult and one with mf scaled as in the groups' copies
xplain plain 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xmult quietmult 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 mult=1e12
xmf quietmf 0 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 mf=1e12
vplain plain 0 dc 0 ac 1
vmult quietmult 0 dc 0 ac 1
vmf quietmf 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cplain = imag(-i(vplain))/(2*pi*1e6)
let cmult = imag(-i(vmult))/(2*pi*1e6)
let cmf = imag(-i(vmf))/(2*pi*1e6)
echo "c_plain_f = $&cplain"
echo "c_mult_f = $&cmult"
echo "c_mf_f = $&cmf"
.endc
