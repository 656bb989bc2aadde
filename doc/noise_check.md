<!-- made by `python -m irismixsizer.noise_check --run build/ncrun --corner typ --seeds 4 --length-ns 1000 --workers 5` on 2026-12-23 04:05 UTC at commit ff8b160, do not edit -->

# Noise check with trnoise sources and the real LO

Run of `make noise-check` on 2026-12-23 04:05 UTC, commit ff8b160, on the extracted netlist and header of the typ corner of the signoff run in `build/ncrun`. V_LO at the bases is 110.59 mV from a 30 ns transient. How the check works is in `irismixsizer/noise_check.py` and doc/noise.md.

## Referred sources

Each source is the sum of its devices' output noise at each of the 16 frozen phases over the squared transfer of one current injection to the output at 10 MHz. Densities in (pA)²/Hz, least and greatest over the phases.

| source | group | injection | least | greatest |
|---|---|---|---|---|
| qa1 | pairs | outp xdut.ea | 8.78 | 955.7 |
| qa2 | pairs | outn xdut.ea | 8.016 | 793.4 |
| qb1 | pairs | outn xdut.eb | 8.78 | 955.5 |
| qb2 | pairs | outp xdut.eb | 8.016 | 793.4 |
| ta | tails | xdut.ea 0 | 153.5 | 155.5 |
| tb | tails | xdut.eb 0 | 153.5 | 155.5 |
| bp | bleeders | vdd outp | 63.02 | 63.24 |
| bn | bleeders | vdd outn | 63.02 | 63.24 |
| rta | rt | xdut.vb xdut.loa | 653.6 | 664.4 |
| rtb | rt | xdut.vb xdut.lob | 653.6 | 664.4 |

## Baseband density of the transient

Each run is 1000 ns after 100 ns of settling, at a step of 13.021 ps and a trnoise step of 26.042 ps. The density is Welch's estimate with segments of 16384 samples and a Hann window, averaged over the bins from 4 to 24 MHz. The floor run has every trnoise amplitude at zero and shows what the solver alone puts at baseband.

| run | density (nV²/Hz) | bins |
|---|---|---|
| seed1 | 491.7380 | 5 |
| seed2 | 539.7151 | 5 |
| seed3 | 396.9648 | 5 |
| seed4 | 500.7540 | 5 |
| floor | 0.0003 | 5 |

## Comparison

| figure | value |
|---|---|
| engine, pairs + tails + bleeders + rt, each band shaped by the trnoise spectrum | 522.8183 nV²/Hz |
| engine, the same groups unshaped | 525.4279 nV²/Hz |
| the same groups' share of the engine's total | 90.2% |
| transient, mean of 4 seeds | 482.2930 nV²/Hz |
| standard error of the mean from the seeds' scatter | 0.26 dB |
| transient over engine | -0.35 dB |
| tolerance | 1 dB |
| state | within |
