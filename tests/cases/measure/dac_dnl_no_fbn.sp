* trim DAC DNL: fbn missing, which must be refused
* bench: dac_dnl
* expect: refused
Vvref vref 0 2.5
* tap levels in 5 us slots: all controls off, then each control alone
Vfbp fbp 0 pwl(0 1.23751220703 5u 1.23751220703 5.005u 1.23907470703 10u 1.23907470703 10.005u 1.23907470703 15u 1.23907470703 15.005u 1.23907470703 20u 1.23907470703 20.005u 1.23907470703 25u 1.23907470703 25.005u 1.23907470703 30u 1.23907470703 30.005u 1.23907470703 35u 1.23907470703 35.005u 1.23907470703 40u 1.23907470703 40.005u 1.23907470703 45u 1.23907470703 45.005u 1.23907470703 50u 1.23907470703 50.005u 1.23907470703 55u 1.23907470703 55.005u 1.23907470703 60u 1.23907470703 60.005u 1.23907470703 65u 1.23907470703 65.005u 1.23907470703 70u 1.23907470703 70.005u 1.23907470703 75u 1.23907470703 75.005u 1.23907470703 80u 1.23907470703 80.005u 1.23753662109 85u 1.23753662109 85.005u 1.23756103516 90u 1.23756103516 90.005u 1.23760986328 95u 1.23760986328 95.005u 1.23770751953 100u 1.23770751953 100.005u 1.23790283203 105u 1.23790283203 105.005u 1.23829345703 110u 1.23829345703 110.005u 1.23752441406)
