* gm_noise measurement: a 40 kOhm resistor at 27 C ahead of a noiseless gain of 20
* bench: gm_noise
* expect: vn_1k_nv = 25.749 +- 0.02
Vvcm vcm 0 1.25
Vin bp vcm dc 0 ac 1
Rn bp inp 40k
Exp xp vcm inp vcm 10
Exn xn vcm inp vcm -10
