* start: the slice without mismatch (XOR, pump and bleed included) powered up from 0 V, with
* no operating point searched (bench mismatch). The supply ramps in 100 ps, the CTLE
* inputs follow it at rx_term's vcm with cal_en = 1 (input isolated), trims at code 0,
* and the ideal 4 GHz CML clock runs from t = 0 (each side between vdd and vdd - 0.3 V,
* 25 ps edges). After @TSTOP@ s (a whole number of clock periods, so the clock is where
* it is at t = 0) every node's last value is the start state of the bench's other decks;
* the bench measures how far it still moves over the last clock period.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 klu
.include @SLICES@
VSUP vdd 0 pwl(0 0 100p {vdd})
VVCM vcm 0 @VCM@
@CLOCK@
@INSTANCES@
.control
tran @TSTEP@ @TSTOP@ @TSAVE@ @TMAX@ uic
set filetype=binary
write @RAW@
.endc
