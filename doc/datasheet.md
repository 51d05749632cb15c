# notch-quad datasheet

notch-quad multiplies a differential activation X by a differential weight Y, each ±200 mV, on IHP SG13G2 with
sg13_lv MOS at 1.08 to 1.32 V and 0 to 85 C. The output vop - von is about 3.35 V⁻¹ · X · Y at typical (134 mV at
X = Y = +200 mV) into 200 fF a side. The circuit is the flipped-voltage-follower Vgs-squared multiplier of Low
Power CMOS Analog Multiplier (sections II.A and II.B), carried to this kit. The macro is 114.2 x 191.4 um.

![Layout of the whole circuit](layout.png)

## Performance

All figures are from `signoff run signoff/notch_quad.toml` on the extracted whole circuit (the drawn leaves and the
routes between them, kit models, capacitance extracted), one column a corner.

| Figure | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Full scale | mV | at least 100 | 134.1 | 153.6 | 125.4 | 132.7 | 109.5 |
| Nonlinearity | %FS | at most 3 (stretch 2) | 1.12 | 1.42 | 1.33 | 1.01 | 1.32 |
| Highest load node | V | at most 0.35 | 0.314 | 0.315 | 0.336 | 0.300 | 0.319 |
| Lowest load node | V | at least 0.10 | 0.178 | 0.159 | 0.209 | 0.166 | 0.208 |
| THD | dBc | at most -28 | -46.7 | -45.3 | -45.1 | -46.9 | -36.5 |
| Bandwidth | MHz | at least 40 | 52.9 | 53.3 | 43.0 | 60.2 | 46.0 |
| Wake-up to 1% | ns | at most 200 | 136.5 | 152.1 | 117.7 | 128.0 | 92.1 |
| Burst product error | %FS | at most 3 | 0.80 | 1.00 | 0.87 | 0.74 | 0.95 |
| FVF loop phase margin | deg | at least 45 | 59.3 | 59.5 | 61.6 | 57.9 | 60.7 |
| CMFB loop phase margin | deg | at least 45 | 85.5 | 85.7 | 88.7 | 83.4 | 91.1 |

At typical only: active power 166.0 uW at X = Y = +200 mV, counting the 10 uA reference (limit 200 uW); X
feedthrough 2.46 %FS as mean plus 3 sigma of 30 fixed-seed mismatch samples (limit 4); output offset 12.4 %FS as
mean plus 3 sigma over the same samples, against the project's own 3 %FS, which it does not meet (the split by
device group is in the design notes). At ff_hot only: the power-down current of the analog part is 0.229 uA (limit
0.5 uA); the controller's share is not simulated yet.

The stack margins (Vds - Vdsat of every device over the input grid) are in the design notes; M6 is 32 mV short of
its 50 mV at ff_hot, where the nonlinearity is 1.3 %FS.

![DC transfer at typical](transfer_tt.png)

The plot is made by tools/plot_transfer.py from the transfer bench's grid at tt (extracted).

## Input common modes and their tolerance

The lane's drivers centre X on vxcm (0.51 to 0.87 V over the corners) and Y on vycm (0.46 to 0.59 V), ±100 mV a
side. A driver that sets the X common mode 15 mV off vxcm moves full scale by 1.6 to 1.9% (tt and ss_cold); a 10 mV
supply droop, which vxcm follows, moves it by under 0.1% (``make xcm-tolerance``, schematic). Each reference pin may
carry 100 fF of sense load (the benches load each with a 100 fF MIM and a MOS follower); it must not be loaded with
current. Asleep, vxcm rises toward vdd - |Vtp| and vycm falls to 0 V; both settle within 30 ns of the wake edge.

## Timing

| Event | Time |
|---|---|
| pd falls to the product within 1% | 92 to 152 ns over the corners, extracted, with fs high for the first six clocks |
| burst rises to ready (nq_sleep) | 24 clocks, 240 ns at 100 MHz |
| fs after burst rises (nq_sleep) | high for 6 clocks, 60 ns |
| burst falls to pd | at once (asynchronous) |

Without fs the wake-up at ss_cold exceeds 200 ns; drive fs from nq_sleep or hold it high for six clocks from the pd
edge.

## Power

| State | Figure |
|---|---|
| Awake, tt, X = Y = +200 mV | 166.0 uW, 138 uA from vdd plus the 10 uA reference |
| Asleep, ff_hot | 0.229 uA into vdd and iref, analog part |

## What changed from the published 0.9 V design, and why

| Published design | notch-quad | Reason |
|---|---|---|
| Quad sources at VDD | One shared pMOS tail, quad well on VS | The quad current would follow the 1.08 to 1.32 V supply; the common source node cancels in the product |
| X through a halver into one pMOS current source per adder | One pMOS V-to-I device per adder, centred on the macro's own X reference vxcm | The adder current is set by the bias at every corner; an X pair of the plan did not fit at 1.08 V |
| Mf's gate on the FVF node | Mf's gate about 0.5 V below the FVF node, through a buffer and an rppd level shift whose current grows with vdd and falling Vtn | sg13_lv thresholds (0.12 to 0.28 V) leave M6 in triode otherwise; the buffer keeps the shift current out of M6, so the X gain is sqrt(K5/K6) exactly |
| Fixed Y common mode | Y centred on the macro's M6 replica vycm | M6's drain margin would fall by twice any fall in Vtn |
| Short-channel quad | Quad L of 1.4 um at 0.22 V overdrive | The square-law cancellation is the linearity; the nonlinearity is 1.0 to 1.4 %FS |
| 10 kOhm load, no buffer | 21 kOhm rppd a side with weak-inversion sinks under CMFB, vcmr centred on the sinks' window, pMOS followers into 200 fF | RL sets the gain while the load nodes stay between the sinks' Vdsat plus 50 mV and 0.35 V |
| 0.9 V supply, 31.8 uW | 1.08 to 1.32 V, 166 uW at typical | The thresholds, the 200 fF next stage and the references |

## Using the macro

Centre xp and xn on vxcm and yp and yn on vycm, each input ±100 mV about its reference, from drivers that sense the
references without loading them. Feed 10 uA into iref (the pin sits at 0.44 to 0.74 V). Raise pd to sleep. On wake,
lower pd and raise fs for six clocks, as nq_sleep does; nq_sleep raises ready 24 clocks after burst rises, and the
product is then within 1% of its final value at every corner.
