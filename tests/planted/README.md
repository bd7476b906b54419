One-off checks that the project's model and measurement rows fail when their feature breaks.
Each patch is a deliberate test bug. It was applied once to a copy of the tree, and the copy's
bench was run outside CI. None of these patches is a signoff fault, and CI does not run them.
The results are in the datasheet, sections "Jitter tolerance" (model_eye, jtol_hf, rj_stated,
ber_bits) and "The lock point and the ring's jitter" (sample_offset's decision instant, the
measured ring jitter of rj_stated).

ami_loop_open.patch and ami_clock_per_call.patch break the IBIS-AMI model's clock (its loop
opened; its clock times counted from each GetWave call's start) for tests/ami_checks.py, which
`make test` runs: with each, on a copy of the tree, the checks failed (9 and 6 of 39 checks);
the datasheet's section "IBIS-AMI model" gives the failing lines.

acquire_selection_off.patch holds cps_en low for the whole acquire run (its driver's input at
vdd from the start). Applied to a copy of 0b6923a and run outside CI at tt with the ring 4 %
fast, the bench failed on its check that cps_en falls, but its rule held 49.7 ns after the
data's arrival and 560 bits were counted after it with no error: at that start the phase loop
pulls in without selection. At tt 4 % slow and at ss 4 % fast it did not pull in by bit 1600
(the bench failed with "no pull-in"). The datasheet's section "Training in transistors" and the
design failures give the figures.
