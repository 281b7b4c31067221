* sirtrim analog core: amplifier, trim DAC, level shifters, comparator and power-on reset
.include cfia.spice

.subckt sirtrim_core avdd dvdd vss vref inp inn outp outn clk rst_n cmp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3 bin4 bin5 half en

* amplifier
Xcfia avdd vss vref inp inn outp outn fbp fbn i_cmp cfia

* trim DAC on the feedback taps
Xdac avdd vref vss ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 ctlb7 ctlb8 ctlb9 ctlb10 ctlb11 ctlb12 ctlb13 ctlb14 ctlb15 ctlb16 ctlb17 ctlb18 ctlb19 ctlb20 ctlb21 fbp fbn dac

* level shifters to the DAC, output inverters on vref
* With avdd at 0 every switch gate then sits at vref, so no leg drives the taps.
Xls0 dvdd avdd vref vss therm0 ctl0 ctlb0 lshift
Xls1 dvdd avdd vref vss therm1 ctl1 ctlb1 lshift
Xls2 dvdd avdd vref vss therm2 ctl2 ctlb2 lshift
Xls3 dvdd avdd vref vss therm3 ctl3 ctlb3 lshift
Xls4 dvdd avdd vref vss therm4 ctl4 ctlb4 lshift
Xls5 dvdd avdd vref vss therm5 ctl5 ctlb5 lshift
Xls6 dvdd avdd vref vss therm6 ctl6 ctlb6 lshift
Xls7 dvdd avdd vref vss therm7 ctl7 ctlb7 lshift
Xls8 dvdd avdd vref vss therm8 ctl8 ctlb8 lshift
Xls9 dvdd avdd vref vss therm9 ctl9 ctlb9 lshift
Xls10 dvdd avdd vref vss therm10 ctl10 ctlb10 lshift
Xls11 dvdd avdd vref vss therm11 ctl11 ctlb11 lshift
Xls12 dvdd avdd vref vss therm12 ctl12 ctlb12 lshift
Xls13 dvdd avdd vref vss therm13 ctl13 ctlb13 lshift
Xls14 dvdd avdd vref vss therm14 ctl14 ctlb14 lshift
Xls15 dvdd avdd vref vss bin0 ctl15 ctlb15 lshift
Xls16 dvdd avdd vref vss bin1 ctl16 ctlb16 lshift
Xls17 dvdd avdd vref vss bin2 ctl17 ctlb17 lshift
Xls18 dvdd avdd vref vss bin3 ctl18 ctlb18 lshift
Xls19 dvdd avdd vref vss bin4 ctl19 ctlb19 lshift
Xls20 dvdd avdd vref vss bin5 ctl20 ctlb20 lshift
Xls21 dvdd avdd vref vss half ctl21 ctlb21 lshift

* clock and enable to the comparator, on avdd
Xlsclk dvdd avdd avdd vss clk clk_a clkb_a lshift
Xlsen dvdd avdd avdd vss en en_a enb_a lshift

* comparator across the outputs
Xcmp avdd dvdd vss outp outn clk_a en_a i_cmp cmp comparator

* power-on reset
Xpor avdd dvdd vref vss rst_n por

.ends sirtrim_core
