# notch-quad datasheet

notch-quad multiplies a differential activation X by a differential weight Y, each ±200 mV, on IHP SG13G2 with
sg13_lv MOS at 1.08 to 1.32 V and 0 to 85 C. The output vop - von is about 3.7 V⁻¹ · X · Y at typical (145 mV at
X = Y = +200 mV) into 200 fF a side. The circuit is the flipped-voltage-follower Vgs-squared multiplier of Low
Power CMOS Analog Multiplier (sections II.A and II.B), carried to this kit.

## Performance

All figures are from `signoff run signoff/notch_quad.toml` on the schematic (leaf netlists from xschem, kit models,
estimated wire loads), one column a corner. No block is laid out yet, so the bandwidth, which the specification
asks of the extracted layout, is a schematic figure here.

| Figure | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Full scale | mV | at least 100 | 145.0 | 167.7 | 144.9 | 135.7 | 124.6 |
| Nonlinearity | %FS | at most 3 (stretch 2) | 1.95 | 2.60 | 2.20 | 1.89 | 0.59 |
| Highest load node | V | at most 0.35 | 0.301 | 0.303 | 0.304 | 0.296 | 0.296 |
| THD | dBc | at most -28 | -38.9 | -36.3 | -39.2 | -38.3 | -47.8 |
| Bandwidth | MHz | at least 40 | 61.3 | 57.4 | 50.2 | 70.7 | 62.2 |
| Wake-up to 1% | ns | at most 200 | 110.6 | 129.9 | 103.7 | 101.1 | 109.8 |
| Burst product error | %FS | at most 3 | 1.10 | 1.46 | 1.25 | 1.06 | 0.27 |
| FVF loop phase margin | deg | at least 45 | 52.3 | 53.6 | 54.1 | 51.5 | 51.7 |
| CMFB loop phase margin | deg | at least 45 | 79.3 | 83.5 | 80.9 | 75.7 | 74.0 |

At typical only: active power 164.9 uW at X = Y = +200 mV and 159.7 uW at zero input (limit 200 uW, counting the
10 uA reference at vdd); X feedthrough 2.66 %FS as mean plus 3 sigma of 30 fixed-seed mismatch samples (limit 4);
output offset 9.5 mV sigma over the same samples, for which the specification sets no limit. At ff_hot only: the
power-down current of the analog part is 0.191 uA (limit 0.5 uA); the controller's share is not simulated yet.

![DC transfer at typical](transfer_tt.png)

The plot is made by tools/plot_transfer.py from the transfer bench's grid at tt (schematic).

## What changed from the published 0.9 V design, and why

| Published design | notch-quad | Reason |
|---|---|---|
| Quad sources at VDD | One shared pMOS tail, quad well on VS | The quad current would follow the 1.08 to 1.32 V supply; the common source node cancels in the product |
| X through a halver into one pMOS current source per adder | One pMOS V-to-I device per adder, centred on the macro's own X reference vxcm | The adder current is set by the bias at every corner; an X pair of the architecture did not fit at 1.08 V |
| Mf's gate on the FVF node | Mf's gate about 0.4 V below the FVF node through a bypassed rppd | sg13_lv thresholds (0.12 to 0.28 V) leave M6 in triode otherwise |
| Fixed Y common mode | Y centred on the macro's M6 replica vycm | M6's drain margin would fall by twice any fall in Vtn |
| Short-channel quad | Quad L of 1 um at 0.25 V overdrive | The square-law cancellation is the linearity |
| 10 kOhm load, no buffer | 33 kOhm rppd a side with CMFB sinks, pMOS followers into 200 fF | RL sets the gain while the load common mode stays near 0.22 V for the followers |
| 0.9 V supply, 31.8 uW | 1.08 to 1.32 V, 165 uW at typical | The thresholds and the 200 fF next stage |

## Using the macro

Centre xp and xn on vxcm and yp and yn on vycm, each input ±100 mV about its reference, from drivers that do not
load the references. Feed 10 uA into iref. Raise pd to sleep; after pd falls the product is within 1% in 130 ns
at the slowest corner, and nq_sleep raises ready 24 clocks (240 ns at 100 MHz) after burst rises.
