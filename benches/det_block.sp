birange-pa detector block, offset of the reading with no RF

* detector with its tester loads, rfout held at the drain's DC level
XDUT rfout vbn vdet vdetr vhold vholdr v18 0 0 bpa_det
cpin vdet 0 50p
cpinr vdetr 0 50p
vdrain drain 0 {vdd-0.2}
rsrc drain rfout 20

* supply, and vbn from a mirror device fed 10 uA as bpa_bias makes it
v18 v18 0 {vdd18}
ibn v18 vbn 10u
xnbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let offset_mv = 1000*(v(vhold) - v(vholdr))
let vhold_v = v(vhold)
echo "offset_mv = $&offset_mv"
echo "vhold_v = $&vhold_v"
.endc
.end
