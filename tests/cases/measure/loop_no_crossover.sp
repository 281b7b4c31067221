* loop measurement: a dm loop gain of 0.5 never crosses unity, which must not pass
* bench: loop
* expect: refused

* differential path: two poles on vd
Edm da 0 outp outn 1
Rd1 da db 1k
Cd1 db 0 1.5915494u
Edb dc 0 db 0 1
Rd2 dc dd 1k
Cd2 dd 0 159.15494p

* common-mode path: two poles on the output common mode
Bcm ca 0 V = (v(outp) + v(outn)) / 2
Rc1 ca cb 1k
Cc1 cb 0 159.15494n
Ecb cc 0 cb 0 1
Rc2 cc cd 1k
Cc2 cd 0 795.77472p

* output drivers, ideal, so that the return ratio is the voltage gain round each loop
Bodp odp 0 V = 126.25 - 0.25 * v(dd) - 100 * v(cd)
Bodn odn 0 V = 126.25 + 0.25 * v(dd) - 100 * v(cd)

* the bench's injection sources
Vdmp ap odp dc 0 ac 0
Vcmp outp ap dc 0 ac 0
Vdmn an odn dc 0 ac 0 180
Vcmn outn an dc 0 ac 0
Idmp 0 outp dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Idmn 0 outn dc 0 ac 0 180
Icmn 0 outn dc 0 ac 0
Rlp outp 0 10k
Rln outn 0 10k
