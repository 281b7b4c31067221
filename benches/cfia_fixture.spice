* cfia bench fixture: comparator powered down, trim DAC at mid-code, bench load
* Uses the bench's nets avdd, dvdd, vref, outp, outn, fbp, fbn and i_cmp.

* comparator on the outputs, powered down as after calibration
Vcmpclk cmpclk 0 0
Vcmpen cmpen 0 0
Xcmp avdd dvdd 0 outp outn cmpclk cmpen i_cmp cmpout comparator
Ccmpout cmpout 0 5f

* trim DAC at mid-code (code 512, half leg off), driven at the level shifters' levels
Xdac avdd vref 0 vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ fbp fbn dac

* load: 100k differential, 20 pF a side
Rload outp outn 100k
Cloadp outp 0 20p
Cloadn outn 0 20p
