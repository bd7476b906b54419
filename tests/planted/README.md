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
