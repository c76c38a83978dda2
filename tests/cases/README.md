# Test cases

Every file here is generated from hand-picked register patterns, in the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` set. `python3 tests/make_cases.py` writes the DC bench cases, and `python3 tests/make_bench_cases.py` writes the metastable run folders (metastable_*) and the forced-NCE runs (forced_nce*.txt). The test suite checks that the files match the scripts' output, so change a script and rerun it rather than editing a file.

`python3 tests/make_weight_cases.py` writes the SIG-DAC weight bench outputs (weights_*.txt). The small extracted netlists parasitics_*.spice are written by hand, and tests/test_parasitics.py gives their known figures.
