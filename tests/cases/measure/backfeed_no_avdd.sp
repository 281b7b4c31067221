* backfeed measurement: avdd has no source in the deck, so there is no pin current to measure
* bench: backfeed
* expect: refused
Vdvdd dvdd 0 pwl(0 0 10u 1.8)
Vvref vref 0 pwl(0 0 10u 2.5)
Ravdd avdd 0 1meg
Rdig dvdd 0 1.8meg

* bridge arms from vref
Rbtp vref inp 5k
Rbbp inp 0 5k
Rbtn vref inn 5k
Rbbn inn 0 5k
