* trim DAC DNL: true and complement controls swapped, so every step falls; refused
* bench: dac_dnl
* expect: refused
Vvref vref 0 2.5
* tap levels in 5 us slots: all controls off, then each control alone
Vfbp fbp 0 pwl(0 1.23751220703 5u 1.23751220703 5.005u 1.23594970703 10u 1.23594970703 10.005u 1.23594970703 15u 1.23594970703 15.005u 1.23594970703 20u 1.23594970703 20.005u 1.23594970703 25u 1.23594970703 25.005u 1.23594970703 30u 1.23594970703 30.005u 1.23594970703 35u 1.23594970703 35.005u 1.23594970703 40u 1.23594970703 40.005u 1.23594970703 45u 1.23594970703 45.005u 1.23594970703 50u 1.23594970703 50.005u 1.23594970703 55u 1.23594970703 55.005u 1.23594970703 60u 1.23594970703 60.005u 1.23594970703 65u 1.23594970703 65.005u 1.23594970703 70u 1.23594970703 70.005u 1.23594970703 75u 1.23594970703 75.005u 1.23594970703 80u 1.23594970703 80.005u 1.23748779297 85u 1.23748779297 85.005u 1.23746337891 90u 1.23746337891 90.005u 1.23741455078 95u 1.23741455078 95.005u 1.23731689453 100u 1.23731689453 100.005u 1.23712158203 105u 1.23712158203 105.005u 1.23673095703 110u 1.23673095703 110.005u 1.2375)
Vfbn fbn 0 pwl(0 1.26248779297 5u 1.26248779297 5.005u 1.26405029297 10u 1.26405029297 10.005u 1.26405029297 15u 1.26405029297 15.005u 1.26405029297 20u 1.26405029297 20.005u 1.26405029297 25u 1.26405029297 25.005u 1.26405029297 30u 1.26405029297 30.005u 1.26405029297 35u 1.26405029297 35.005u 1.26405029297 40u 1.26405029297 40.005u 1.26405029297 45u 1.26405029297 45.005u 1.26405029297 50u 1.26405029297 50.005u 1.26405029297 55u 1.26405029297 55.005u 1.26405029297 60u 1.26405029297 60.005u 1.26405029297 65u 1.26405029297 65.005u 1.26405029297 70u 1.26405029297 70.005u 1.26405029297 75u 1.26405029297 75.005u 1.26405029297 80u 1.26405029297 80.005u 1.26251220703 85u 1.26251220703 85.005u 1.26253662109 90u 1.26253662109 90.005u 1.26258544922 95u 1.26258544922 95.005u 1.26268310547 100u 1.26268310547 100.005u 1.26287841797 105u 1.26287841797 105.005u 1.26326904297 110u 1.26326904297 110.005u 1.2625)
