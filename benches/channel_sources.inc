* REFERENCE, 0.75 V THROUGH 1 KOHM
* The reference comes up with the supply that makes it, over supply_ramp.
vref_source vref_in 0 dc 0.75 pwl(0 0 {supply_ramp} 0.75)
rref vref_in vref 1k

* PHOTODIODE, 2 PF AND 5 NA DARK CURRENT
* The cathode sits on the supply and follows its ramp.
vcathode cathode vdd 0
cdiode cathode pd 2p
idark cathode pd 5n

* OUTPUT LOAD
cload out 0 1p
