<!-- Written by lagtune.split (make split); edit the generator, not this file. -->

# Bias spread by source

We ran the op bench on the schematic of commit 1874d04 at tt_27 with 100 mismatch samples for each variant below, through `signoff sim --schematic` with the same seeds. A part is made ideal by mm_ok=0 on its instances. Each part ran twice, once ideal with every other device drawing its mismatch, and once alone, with every other device ideal. The spread is sigma over mean of bias_ma, the current of Q1. The share of a part is the square root of the variance that goes when it is ideal, and a negative share means that the spread grew, which is sampling noise. With 100 samples a spread is uncertain by about 7% of itself, so a share of a few percent found by that subtraction lies within the noise, and the spread of the part alone is the firmer figure. The command was `python -m lagtune.split design/lna.toml build/split doc/bias_split.md --samples 100`.

| part | instances | spread with the part ideal | share | spread of the part alone |
|---|---|---|---|---|
| nothing ideal | 0 | 2.17% |  |  |
| the reference QR | 1 | 2.41% | -1.04% | 0.03% |
| the instances of Q1 | 10 | 2.10% | 0.55% | 0.03% |
| the ΔVBE pair QA and QB | 24 | 0.87% | 1.99% | 2.08% |
| the PMOS mirror and the NMOS cascode | 5 | 2.08% | 0.63% | 0.41% |
| the PMOS pair and NMOS cascode of the core | 3 | 2.12% | 0.46% | 0.41% |
| the PMOS output that feeds QR | 1 | 2.24% | -0.53% | 0.00% |
| the PMOS output and NMOS mirror that feed RSET | 3 | 2.15% | 0.35% | 0.36% |
| the servo's pair, load and tail | 5 | 2.16% | 0.20% | 0.14% |
| RL and RSET, whose ratio sets the bias | 2 | 2.39% | -0.98% | 0.50% |
| every resistor | 23 | 1.87% | 1.10% | 0.62% |
| every device | 85 | 0.00% |  |  |

The parts alone add up, as the root of their summed squares, to 2.24%, against 2.17% with every device drawing its mismatch. The MOS row is left out of that sum, since it holds the two mirror rows after it, and so is the row of RL and RSET, which the resistor row holds.
