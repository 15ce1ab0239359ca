birange-pa driver block, DC current set by ibdrv

* driver with its input terminated and drvo fed through the coil's resistance
XDUT rfin drvo vgd vcasd ibdrv vddpa 0 bpa_drv
rsrc rfin 0 50
rcoil vddpa drvo 7.2

* supplies, biases from dividers and the full-mode reference current
vpa vddpa 0 {vdd}
v18 v18 0 {vdd18}
rgd1 v18 vgd 5k
rgd2 vgd 0 15k
rcd1 vddpa vcasd 10k
rcd2 vcasd 0 15k
iref 0 ibdrv 80u

.control
set num_threads=1
op
let idrv_ma = -i(vpa) * 1000
let s1_v = v(xdut.s1)
echo "idrv_ma = $&idrv_ma"
echo "s1_v = $&s1_v"
.endc
.end
