<!-- made by `python -m irismixsizer.noise_check --run /work/ciclone/build/signoff/bhmix --corner slow --seeds 4 --length-ns 1000 --workers 5 --out build/noise_check_slow --doc doc/noise_check_slow.md` on 2026-12-23 05:36 UTC at commit 84fa49e, do not edit -->

# Noise check with trnoise sources and the real LO

Run of `make noise-check` on 2026-12-23 05:36 UTC, commit 84fa49e, on the extracted netlist and header of the slow corner of the signoff run in `/work/ciclone/build/signoff/bhmix`. V_LO at the bases is 114.97 mV from a 30 ns transient. How the check works is in `irismixsizer/noise_check.py` and doc/noise.md.

## Referred sources

Each source is the sum of its devices' output noise at each of the 16 frozen phases over the squared transfer of one current injection to the output at 10 MHz. Densities in (pA)²/Hz, least and greatest over the phases.

| source | group | injection | least | greatest |
|---|---|---|---|---|
| qa1 | pairs | outp xdut.ea | 6.654 | 1044 |
| qa2 | pairs | outn xdut.ea | 5.657 | 727.5 |
| qb1 | pairs | outn xdut.eb | 6.654 | 1044 |
| qb2 | pairs | outp xdut.eb | 5.657 | 727.5 |
| ta | tails | xdut.ea 0 | 137.6 | 139.2 |
| tb | tails | xdut.eb 0 | 137.6 | 139.2 |
| bp | bleeders | vdd outp | 56.24 | 56.44 |
| bn | bleeders | vdd outn | 56.24 | 56.43 |
| rta | rt | xdut.vb xdut.loa | 605.9 | 616.3 |
| rtb | rt | xdut.vb xdut.lob | 605.9 | 616.4 |

## Baseband density of the transient

Each run is 1000 ns after 100 ns of settling, at a step of 13.021 ps and a trnoise step of 26.042 ps. The density is Welch's estimate with segments of 16384 samples and a Hann window, averaged over the bins from 4 to 24 MHz. The floor run has every trnoise amplitude at zero and shows what the solver alone puts at baseband.

| run | density (nV²/Hz) | bins |
|---|---|---|
| seed1 | 452.5269 | 5 |
| seed2 | 458.6457 | 5 |
| seed3 | 385.5823 | 5 |
| seed4 | 831.9906 | 5 |
| floor | 0.0003 | 5 |

## Comparison

| figure | value |
|---|---|
| engine, pairs + tails + bleeders + rt, each band shaped by the trnoise spectrum | 530.3102 nV²/Hz |
| engine, the same groups unshaped | 533.0329 nV²/Hz |
| the same groups' share of the engine's total | 90.7% |
| transient, mean of 4 seeds | 532.1864 nV²/Hz |
| standard error of the mean from the seeds' scatter | 0.76 dB |
| transient over engine | +0.02 dB |
| tolerance | 1 dB |
| state | within |
