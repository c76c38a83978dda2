# Test cases

Most files here are generated, in the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` set. `python3 tests/make_cases.py` writes the DC bench cases, `python3 tests/make_bench_cases.py` writes the metastable run folders (metastable_*), the forced-NCE runs (forced_nce*.txt) and the common-mode runs (cm_check*.txt), `python3 tests/make_kick_cases.py` writes the comparator_kick runs in kick/, and `python3 tests/make_weight_cases.py` writes the SIG-DAC weight bench outputs (weights_*.txt). The test suite checks that the files match the scripts' output, so change a script and rerun it rather than editing a file.

The small netlists and decks in switch_stress/ and the extracted netlists parasitics_*.spice are written by hand, and their tests give their known figures.
