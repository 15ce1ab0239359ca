* bpa_analog assembly
.subckt bpa_analog rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa
+ params: rsub=10 ksub=1

* blocks
XDRV rfin drvl vgd vcasd ibdrv vddpa vss bpa_drv
XOUT drvl rfout vga vgb vcas vsspa bpa_out
XBIAS iref en mode b3 b2 b1 b0 vga vgb vgd vcas vcasd ibdrv vbn vbp vddpa vdd18 vss bpa_bias
XDET rfout vbn vdet vdetr vhold vholdr vdd18 vss vsspa bpa_det
XCMP vhold vholdr vbn vbp clo chi vdd18 vss bpa_cmp

* substrate link between the grounds
* rsub is the link at 27 C. The p-substrate's resistivity falls by about a quarter at
* -20 C, hence tc1. ksub scales it for the free-running runs.
rsub vss vsspa {rsub*ksub} tc1=5.32e-3

* pads
* The RFOUT pad and the drain bus are shielded to VSSPA, so their charge returns
* through the output stage's bond and not through the driver's ground.
* RF pads 150 fF, DC and logic pads 100 fF
cprfin rfin vss 150f
cprfout rfout vsspa 150f
cpdrvl drvl vss 150f
cpiref iref vss 100f
cpen en vss 100f
cpmode mode vss 100f
cpb3 b3 vss 100f
cpb2 b2 vss 100f
cpb1 b1 vss 100f
cpb0 b0 vss 100f
cpvdet vdet vss 100f
cpvdetr vdetr vss 100f

* estimated loads of the routing between the blocks, which is not drawn yet
* (the drain bus and the wiring inside bpa_drv, bpa_out and bpa_bias come from
* their extracted netlists)
* RF lines: RFIN pad to the driver 150 um, the interstage between the blocks 300 um
cwdrvl drvl vss 60f
cwrfin rfin vss 30f
* bias and detector lines, 1 to 2 mm each at about 0.1 fF/um
cwvga vga vss 150f
cwvgb vgb vss 150f
cwvgd vgd vss 100f
cwvcas vcas vss 200f
cwvcasd vcasd vss 100f
cwibdrv ibdrv vss 100f
cwvbn vbn vss 150f
cwvbp vbp vss 150f
cwvhold vhold vss 30f
cwvholdr vholdr vss 30f
cwclo clo vss 20f
cwchi chi vss 20f
.ends bpa_analog
