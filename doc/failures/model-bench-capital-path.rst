Agreement bench failed in a checkout whose path has capitals
============================================================

The agreement bench exited with 1 in a clone under a path with capital letters (review finding F11). The
model bench wrote the SAR logic's compiled design into its transistor deck by absolute path
(`sim_args=["$ROOT/build/sar/inscad_sar.vvp"]`), and ngspice lowercases a deck's text, quoted strings
included. The co-simulation then reported "/tmp/capscheck/inscad/build/sar/inscad_sar.vvp: Unable to
open input file", loaded no ports, and the bench stopped on the mismatched-ports warning. An experiment
showed that ngspice 45 reads .include paths as written, quoted or not, so only the other paths are at risk.

tools/model_bench.py now copies each file that a deck names by absolute path outside an .include line
into the run folder under a lowercase name, and names the copy relative to that folder, where ngspice
runs. A missing file, or two files that would share one copy's name, fails the bench. The test
CapitalPath in tests/test_model_bench.py writes the agreement deck from a checkout named Work/Inscad and
fails on the old code. A clone at /tmp/CapsCheck/Inscad then ran `signoff sim signoff/inscad.toml
agreement --corner tt` to the end. It read codes 8, 51, 100, 147, 195 and 244 on transistors and in the
model, with max_diff_lsb = 0.
