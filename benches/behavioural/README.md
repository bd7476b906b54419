# Behavioural stand-ins

Ideal models with the same names and ports as the transistor blocks in `rx/`. They
closed the lane once on something simple (bench, measures, loop sign and gain) before
the transistor blocks were swapped in one at a time; they are never part of `rx/` or of
a signed-off run. Use: `python3 benches/lane_dev.py --behavioural CELL,CELL,...`.
