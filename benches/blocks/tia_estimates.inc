* TIA core wire and well estimates

* Add the schematic core's wire loads and follower-well junctions, which the drawn core's
* extraction carries instead. The wells sit on VDD, an AC ground here as the supply is.
CW1P inp 0 6f
CW1N inn 0 6f
CW2P top 0 5f
CW2N ton 0 5f
CW3P xtia.fp 0 4f
CW3N xtia.fn 0 4f
CJP xtia.fp 0 150f
CJN xtia.fn 0 150f
