* start: the slice without mismatch powered up from 0 V (supply in 100 ps, cal_en = 1, trims
* at code 0, clock from t = 0); after @TSTOP@ s every node's last value is the start state
* of the other decks.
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
