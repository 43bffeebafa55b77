* OTA of ideal elements for the cmfb bench
* a "MOS" that is a transconductor of 1 mS from gate to drain, with 300 kohm and 50 fF on its gate
.subckt sg13_lv_ideal d g s b
gdrain d s g s 1m
rgate g b 300k
cgate g b 0.05p
.ends

.subckt ota vdd vss inp inn outp outn vcm
* differential stage, blind to the common mode
gdiff_p vss outp inp inn 1m
gdiff_n outn vss inp inn 1m
* output loads and the sense resistors
rout_p outp vdd 100k
rout_n outn vdd 100k
rsense_p outp vsense 80k
rsense_n outn vsense 80k
csense vsense vss 0.02p
* error devices, one on each output, comparing vsense with vcm
X1 outp vsense vcm vss sg13_lv_ideal
X2 outn vsense vcm vss sg13_lv_ideal
.ends
