* trim DAC DNL: an ideal DAC, 48.83 uV a code, so DNL and INL are 0
* bench: dac_dnl
* expect: lsb_uv = 48.8281 +- 0.005
* expect: half_lsb = 0.5000 +- 0.001
* expect: inl_lsb = 0.0000 +- 0.001
* expect: dnl_lsb = 0.0000 +- 0.001
Vvref vref 0 2.5
* tap levels in 5 us slots: all controls off, then each control alone
Vfbp fbp 0 pwl(0 1.23751220703 5u 1.23751220703 5.005u 1.23907470703 10u 1.23907470703 10.005u 1.23907470703 15u 1.23907470703 15.005u 1.23907470703 20u 1.23907470703 20.005u 1.23907470703 25u 1.23907470703 25.005u 1.23907470703 30u 1.23907470703 30.005u 1.23907470703 35u 1.23907470703 35.005u 1.23907470703 40u 1.23907470703 40.005u 1.23907470703 45u 1.23907470703 45.005u 1.23907470703 50u 1.23907470703 50.005u 1.23907470703 55u 1.23907470703 55.005u 1.23907470703 60u 1.23907470703 60.005u 1.23907470703 65u 1.23907470703 65.005u 1.23907470703 70u 1.23907470703 70.005u 1.23907470703 75u 1.23907470703 75.005u 1.23907470703 80u 1.23907470703 80.005u 1.23753662109 85u 1.23753662109 85.005u 1.23756103516 90u 1.23756103516 90.005u 1.23760986328 95u 1.23760986328 95.005u 1.23770751953 100u 1.23770751953 100.005u 1.23790283203 105u 1.23790283203 105.005u 1.23829345703 110u 1.23829345703 110.005u 1.23752441406)
Vfbn fbn 0 pwl(0 1.26248779297 5u 1.26248779297 5.005u 1.26092529297 10u 1.26092529297 10.005u 1.26092529297 15u 1.26092529297 15.005u 1.26092529297 20u 1.26092529297 20.005u 1.26092529297 25u 1.26092529297 25.005u 1.26092529297 30u 1.26092529297 30.005u 1.26092529297 35u 1.26092529297 35.005u 1.26092529297 40u 1.26092529297 40.005u 1.26092529297 45u 1.26092529297 45.005u 1.26092529297 50u 1.26092529297 50.005u 1.26092529297 55u 1.26092529297 55.005u 1.26092529297 60u 1.26092529297 60.005u 1.26092529297 65u 1.26092529297 65.005u 1.26092529297 70u 1.26092529297 70.005u 1.26092529297 75u 1.26092529297 75.005u 1.26092529297 80u 1.26092529297 80.005u 1.26246337891 85u 1.26246337891 85.005u 1.26243896484 90u 1.26243896484 90.005u 1.26239013672 95u 1.26239013672 95.005u 1.26229248047 100u 1.26229248047 100.005u 1.26209716797 105u 1.26209716797 105.005u 1.26170654297 110u 1.26170654297 110.005u 1.26247558594)
