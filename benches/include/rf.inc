* Carrier source of the benches: a differential sine of vin volts differential
* peak (vin/2 on each side, in antiphase), at f_rf, with phase ph degrees
* against the LO I phase, starting at t = 0, through 50 ohm per side into
* the pins rfp and rfn. The source's common mode is ground: the detector pair
* couples its input through MIM caps.
* Needs: .param vin, f_rf, ph in the deck.
vrfp rfp_s 0 sin(0 {vin/2} {f_rf} 0 0 {ph})
vrfn rfn_s 0 sin(0 {-vin/2} {f_rf} 0 0 {ph})
rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
