<!-- Written by lagtune.split (make split); edit the generator, not this file. -->

# Bias spread by source

We ran the op bench on the schematic of commit de52a1b with uncommitted changes to tracked files at tt_27 with 100 mismatch samples for each variant below, through `signoff sim --schematic` with the same seeds. A part is made ideal by mm_ok=0 on its instances. Each part ran twice, once ideal with every other device drawing its mismatch, and once alone, with every other device ideal. The spread is sigma over mean of bias_ma, the current of Q1. The share of a part is the square root of the variance that goes when it is ideal, and a negative share means that the spread grew, which is sampling noise. With 100 samples a spread is uncertain by about 7% of itself, so a share of a few percent found by that subtraction lies within the noise, and the spread of the part alone is the firmer figure. The command was `python -m lagtune.split design/lna.toml build/split doc/bias_split.md --samples 100`.

| part | instances | spread with the part ideal | share | spread of the part alone |
|---|---|---|---|---|
| nothing ideal | 0 | 8.30% |  |  |
| the reference QR | 1 | 3.98% | 7.28% | 5.99% |
| the instances of Q1 | 10 | 6.82% | 4.72% | 1.86% |
| the ΔVBE pair QA and QB | 8 | 7.49% | 3.58% | 3.35% |
| the PMOS mirror and the NMOS cascode | 5 | 8.12% | 1.69% | 0.51% |
| the PMOS pair and NMOS cascode of the core | 3 | 8.14% | 1.62% | 0.42% |
| the PMOS output that feeds QR | 1 | 8.28% | 0.54% | 0.17% |
| every resistor | 19 | 7.41% | 3.74% | 0.41% |
| every device | 55 | 0.00% |  |  |

The parts alone add up, as the root of their summed squares, to 7.13%, against 8.30% with every device drawing its mismatch. The MOS row is left out of that sum, since it holds the two mirror rows after it.
