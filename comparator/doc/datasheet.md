# comparator datasheet (sky130A)

StrongARM-type clocked latch comparator, low-voltage (1.2 V), SKY130 lvt devices

Run: `python -m ufcimlatch characterise --kit sky130A --out build/characterise/sky130A --doc comparator/doc` at commit 5e605df; kit sky130A; bench path per view: schematic cace, extracted runner; specification /work/shared/spec/specification.md.

## Conditions

Defaults of every bench (the datasheet's default_conditions):

| condition | display | typical | range | unit | description |
|---|---|---|---|---|---|
| vdd | Vdd | 1.2 | - | V | Supply of the output inverters (pin vdd) |
| vlat | Vlat | 1.2 | - | V | Supply of the comparator core (pin vlat); the clock/reset buffers of the benches (clkbuf) run on their own source Vdrv at this value, so clk and rstn swing from vss to vlat |
| vcm | Vcm | 0.85 | 0.7 to 1.0 | V | the range below |
| vid | Vid | 5 | - | mV | Differential input \|inp - inn\|. Every transient bench alternates the sign from one decision to the next (decision k, the k-th rising clk edge, sees +\|vid\| for odd k and -\|vid\| for even k; the inputs switch in the middle of the reset phase), so one run gives both signs; each data line starts with its decision's signed vid |
| t_dR | t_dR | 100 | - | ps | Delay of rstn after clk (delayed reset), set between the ideal pulses at the buffers' inputs |
| cload | Cload | 10 | - | fF | Load capacitance on each output (outp, outn) |
| fclk | fclk | 50 | - | MHz | Clock frequency; the benches' clock period is 1/fclk, clk high (evaluate) for half of it |
| cin | Cin | 1 | - | pF | Kickback bench input node, a capacitor from each input to vss |
| corner | Corner | tt | - |  | Process corner (section of libs.tech/combined/sky130.lib.spice) |
| temperature | Temperature | 27 | - | °C | Ambient temperature |

Input common-mode range: 0.7 V to 1.0 V, typical 0.85 V. Input common-mode range, the inputs' mean (inp + inn)/2, at vdd = vlat = 1.2 V. The NMOS input pair and its tail switch need vcm well above the pair's threshold: at ss, -40 °C (5 mV, 10 fF, t_dR 100 ps) the decision delay rises steeply below 0.70 V (schematic 1.03 ns at 0.70 V, 3.36 ns at 0.60 V; extracted 1.36 ns at 0.70 V, 4.75 ns at 0.60 V) and is flat from 0.8 to 1.1 V (schematic 0.73 to 0.84 ns). The top end stays 0.2 V under the supply so that with a 10 % supply droop (1.08 V) the inputs stay under the supply. The benches run at each end and at the typical value.

## Binding rows

Limits are the specification's; margin is + inside the limit and − past it. A delay of "no decision" means that no output crossed in the bench's window.

| row | view | corner | T °C | vcm V | figure | at | limit | margin | margin % | verdict | path |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay | schematic | tt | −40 | 0.70 | 0.7969 ns | vid− | ≤ 3 ns | +2.203 ns | +73.4 % | met | cace |
| delay | schematic | tt | −40 | 0.85 | 0.6036 ns | vid− | ≤ 3 ns | +2.396 ns | +79.9 % | met | cace |
| delay | schematic | tt | −40 | 1.00 | 0.6184 ns | vid− | ≤ 3 ns | +2.382 ns | +79.4 % | met | cace |
| delay | schematic | tt | 27 | 0.70 | 0.8013 ns | vid− | ≤ 3 ns | +2.199 ns | +73.3 % | met | cace |
| delay | schematic | tt | 27 | 0.85 | 0.6725 ns | vid− | ≤ 3 ns | +2.327 ns | +77.6 % | met | cace |
| delay | schematic | tt | 27 | 1.00 | 0.6862 ns | vid− | ≤ 3 ns | +2.314 ns | +77.1 % | met | cace |
| delay | schematic | tt | 85 | 0.70 | 0.8307 ns | vid− | ≤ 3 ns | +2.169 ns | +72.3 % | met | cace |
| delay | schematic | tt | 85 | 0.85 | 0.7261 ns | vid− | ≤ 3 ns | +2.274 ns | +75.8 % | met | cace |
| delay | schematic | tt | 85 | 1.00 | 0.7385 ns | vid− | ≤ 3 ns | +2.261 ns | +75.4 % | met | cace |
| delay | schematic | ss | −40 | 0.70 | 1.037 ns | vid− | ≤ 3 ns | +1.963 ns | +65.4 % | met | cace |
| delay | schematic | ss | −40 | 0.85 | 0.7312 ns | vid− | ≤ 3 ns | +2.269 ns | +75.6 % | met | cace |
| delay | schematic | ss | −40 | 1.00 | 0.7754 ns | vid− | ≤ 3 ns | +2.225 ns | +74.2 % | met | cace |
| delay | schematic | ss | 27 | 0.70 | 0.9816 ns | vid− | ≤ 3 ns | +2.018 ns | +67.3 % | met | cace |
| delay | schematic | ss | 27 | 0.85 | 0.7937 ns | vid− | ≤ 3 ns | +2.206 ns | +73.5 % | met | cace |
| delay | schematic | ss | 27 | 1.00 | 0.8223 ns | vid− | ≤ 3 ns | +2.178 ns | +72.6 % | met | cace |
| delay | schematic | ss | 85 | 0.70 | 0.9858 ns | vid− | ≤ 3 ns | +2.014 ns | +67.1 % | met | cace |
| delay | schematic | ss | 85 | 0.85 | 0.8402 ns | vid− | ≤ 3 ns | +2.16 ns | +72.0 % | met | cace |
| delay | schematic | ss | 85 | 1.00 | 0.86 ns | vid− | ≤ 3 ns | +2.14 ns | +71.3 % | met | cace |
| delay | schematic | ff | −40 | 0.70 | 0.6471 ns | vid− | ≤ 3 ns | +2.353 ns | +78.4 % | met | cace |
| delay | schematic | ff | −40 | 0.85 | 0.517 ns | vid− | ≤ 3 ns | +2.483 ns | +82.8 % | met | cace |
| delay | schematic | ff | −40 | 1.00 | 0.5258 ns | vid− | ≤ 3 ns | +2.474 ns | +82.5 % | met | cace |
| delay | schematic | ff | 27 | 0.70 | 0.6832 ns | vid− | ≤ 3 ns | +2.317 ns | +77.2 % | met | cace |
| delay | schematic | ff | 27 | 0.85 | 0.5899 ns | vid− | ≤ 3 ns | +2.41 ns | +80.3 % | met | cace |
| delay | schematic | ff | 27 | 1.00 | 0.5991 ns | vid− | ≤ 3 ns | +2.401 ns | +80.0 % | met | cace |
| delay | schematic | ff | 85 | 0.70 | 0.7286 ns | vid− | ≤ 3 ns | +2.271 ns | +75.7 % | met | cace |
| delay | schematic | ff | 85 | 0.85 | 0.6491 ns | vid− | ≤ 3 ns | +2.351 ns | +78.4 % | met | cace |
| delay | schematic | ff | 85 | 1.00 | 0.6598 ns | vid− | ≤ 3 ns | +2.34 ns | +78.0 % | met | cace |
| delay | extracted | tt | −40 | 0.70 | 1.032 ns | vid− | ≤ 3 ns | +1.968 ns | +65.6 % | met | runner |
| delay | extracted | tt | −40 | 0.85 | 0.7871 ns | vid− | ≤ 3 ns | +2.213 ns | +73.8 % | met | runner |
| delay | extracted | tt | −40 | 1.00 | 0.8804 ns | vid− | ≤ 3 ns | +2.12 ns | +70.7 % | met | runner |
| delay | extracted | tt | 27 | 0.70 | 1.014 ns | vid− | ≤ 3 ns | +1.986 ns | +66.2 % | met | runner |
| delay | extracted | tt | 27 | 0.85 | 0.8553 ns | vid− | ≤ 3 ns | +2.145 ns | +71.5 % | met | runner |
| delay | extracted | tt | 27 | 1.00 | 0.9296 ns | vid− | ≤ 3 ns | +2.07 ns | +69.0 % | met | runner |
| delay | extracted | tt | 85 | 0.70 | 1.036 ns | vid− | ≤ 3 ns | +1.964 ns | +65.5 % | met | runner |
| delay | extracted | tt | 85 | 0.85 | 0.9084 ns | vid− | ≤ 3 ns | +2.092 ns | +69.7 % | met | runner |
| delay | extracted | tt | 85 | 1.00 | 0.9749 ns | vid− | ≤ 3 ns | +2.025 ns | +67.5 % | met | runner |
| delay | extracted | ss | −40 | 0.70 | 1.384 ns | vid− | ≤ 3 ns | +1.616 ns | +53.9 % | met | runner |
| delay | extracted | ss | −40 | 0.85 | 0.9841 ns | vid− | ≤ 3 ns | +2.016 ns | +67.2 % | met | runner |
| delay | extracted | ss | −40 | 1.00 | 1.194 ns | vid− | ≤ 3 ns | +1.806 ns | +60.2 % | met | runner |
| delay | extracted | ss | 27 | 0.70 | 1.278 ns | vid− | ≤ 3 ns | +1.722 ns | +57.4 % | met | runner |
| delay | extracted | ss | 27 | 0.85 | 1.038 ns | vid− | ≤ 3 ns | +1.962 ns | +65.4 % | met | runner |
| delay | extracted | ss | 27 | 1.00 | 1.166 ns | vid− | ≤ 3 ns | +1.834 ns | +61.1 % | met | runner |
| delay | extracted | ss | 85 | 0.70 | 1.258 ns | vid− | ≤ 3 ns | +1.742 ns | +58.1 % | met | runner |
| delay | extracted | ss | 85 | 0.85 | 1.074 ns | vid− | ≤ 3 ns | +1.926 ns | +64.2 % | met | runner |
| delay | extracted | ss | 85 | 1.00 | 1.17 ns | vid− | ≤ 3 ns | +1.83 ns | +61.0 % | met | runner |
| delay | extracted | ff | −40 | 0.70 | 0.8108 ns | vid− | ≤ 3 ns | +2.189 ns | +73.0 % | met | runner |
| delay | extracted | ff | −40 | 0.85 | 0.6548 ns | vid− | ≤ 3 ns | +2.345 ns | +78.2 % | met | runner |
| delay | extracted | ff | −40 | 1.00 | 0.7031 ns | vid− | ≤ 3 ns | +2.297 ns | +76.6 % | met | runner |
| delay | extracted | ff | 27 | 0.70 | 0.8413 ns | vid− | ≤ 3 ns | +2.159 ns | +72.0 % | met | runner |
| delay | extracted | ff | 27 | 0.85 | 0.7327 ns | vid− | ≤ 3 ns | +2.267 ns | +75.6 % | met | runner |
| delay | extracted | ff | 27 | 1.00 | 0.7821 ns | vid− | ≤ 3 ns | +2.218 ns | +73.9 % | met | runner |
| delay | extracted | ff | 85 | 0.70 | 0.888 ns | vid− | ≤ 3 ns | +2.112 ns | +70.4 % | met | runner |
| delay | extracted | ff | 85 | 0.85 | 0.7975 ns | vid− | ≤ 3 ns | +2.203 ns | +73.4 % | met | runner |
| delay | extracted | ff | 85 | 1.00 | 0.8494 ns | vid− | ≤ 3 ns | +2.151 ns | +71.7 % | met | runner |
| energy | schematic | tt | −40 | 0.70 | 78.02 fJ | vid− | ≤ 250 fJ | +172 fJ | +68.8 % | met | cace |
| energy | schematic | tt | −40 | 0.85 | 88.61 fJ | vid+ | ≤ 250 fJ | +161.4 fJ | +64.6 % | met | cace |
| energy | schematic | tt | −40 | 1.00 | 99.62 fJ | vid+ | ≤ 250 fJ | +150.4 fJ | +60.2 % | met | cace |
| energy | schematic | tt | 27 | 0.70 | 87.06 fJ | vid− | ≤ 250 fJ | +162.9 fJ | +65.2 % | met | cace |
| energy | schematic | tt | 27 | 0.85 | 97.75 fJ | vid− | ≤ 250 fJ | +152.3 fJ | +60.9 % | met | cace |
| energy | schematic | tt | 27 | 1.00 | 109.2 fJ | vid− | ≤ 250 fJ | +140.8 fJ | +56.3 % | met | cace |
| energy | schematic | tt | 85 | 0.70 | 101.7 fJ | vid− | ≤ 250 fJ | +148.3 fJ | +59.3 % | met | cace |
| energy | schematic | tt | 85 | 0.85 | 112.9 fJ | vid− | ≤ 250 fJ | +137.1 fJ | +54.8 % | met | cace |
| energy | schematic | tt | 85 | 1.00 | 125 fJ | vid− | ≤ 250 fJ | +125 fJ | +50.0 % | met | cace |
| energy | schematic | ss | −40 | 0.70 | 74.96 fJ | vid+ | ≤ 250 fJ | +175 fJ | +70.0 % | met | cace |
| energy | schematic | ss | −40 | 0.85 | 84.89 fJ | vid− | ≤ 250 fJ | +165.1 fJ | +66.0 % | met | cace |
| energy | schematic | ss | −40 | 1.00 | 95.35 fJ | vid− | ≤ 250 fJ | +154.7 fJ | +61.9 % | met | cace |
| energy | schematic | ss | 27 | 0.70 | 82.33 fJ | vid− | ≤ 250 fJ | +167.7 fJ | +67.1 % | met | cace |
| energy | schematic | ss | 27 | 0.85 | 92.27 fJ | vid− | ≤ 250 fJ | +157.7 fJ | +63.1 % | met | cace |
| energy | schematic | ss | 27 | 1.00 | 103 fJ | vid− | ≤ 250 fJ | +147 fJ | +58.8 % | met | cace |
| energy | schematic | ss | 85 | 0.70 | 90.58 fJ | vid+ | ≤ 250 fJ | +159.4 fJ | +63.8 % | met | cace |
| energy | schematic | ss | 85 | 0.85 | 101 fJ | vid+ | ≤ 250 fJ | +149 fJ | +59.6 % | met | cace |
| energy | schematic | ss | 85 | 1.00 | 112.3 fJ | vid− | ≤ 250 fJ | +137.7 fJ | +55.1 % | met | cace |
| energy | schematic | ff | −40 | 0.70 | 82.51 fJ | vid+ | ≤ 250 fJ | +167.5 fJ | +67.0 % | met | cace |
| energy | schematic | ff | −40 | 0.85 | 94.05 fJ | vid+ | ≤ 250 fJ | +155.9 fJ | +62.4 % | met | cace |
| energy | schematic | ff | −40 | 1.00 | 106.1 fJ | vid+ | ≤ 250 fJ | +143.9 fJ | +57.5 % | met | cace |
| energy | schematic | ff | 27 | 0.70 | 98.21 fJ | vid+ | ≤ 250 fJ | +151.8 fJ | +60.7 % | met | cace |
| energy | schematic | ff | 27 | 0.85 | 109.8 fJ | vid+ | ≤ 250 fJ | +140.2 fJ | +56.1 % | met | cace |
| energy | schematic | ff | 27 | 1.00 | 122.3 fJ | vid+ | ≤ 250 fJ | +127.7 fJ | +51.1 % | met | cace |
| energy | schematic | ff | 85 | 0.70 | 137.9 fJ | vid+ | ≤ 250 fJ | +112.1 fJ | +44.8 % | met | cace |
| energy | schematic | ff | 85 | 0.85 | 150 fJ | vid+ | ≤ 250 fJ | +100 fJ | +40.0 % | met | cace |
| energy | schematic | ff | 85 | 1.00 | 163.1 fJ | vid+ | ≤ 250 fJ | +86.89 fJ | +34.8 % | met | cace |
| energy | extracted | tt | −40 | 0.70 | 96.23 fJ | vid− | ≤ 250 fJ | +153.8 fJ | +61.5 % | met | runner |
| energy | extracted | tt | −40 | 0.85 | 107.4 fJ | vid− | ≤ 250 fJ | +142.6 fJ | +57.0 % | met | runner |
| energy | extracted | tt | −40 | 1.00 | 119.7 fJ | vid− | ≤ 250 fJ | +130.3 fJ | +52.1 % | met | runner |
| energy | extracted | tt | 27 | 0.70 | 106.2 fJ | vid− | ≤ 250 fJ | +143.8 fJ | +57.5 % | met | runner |
| energy | extracted | tt | 27 | 0.85 | 118.4 fJ | vid− | ≤ 250 fJ | +131.6 fJ | +52.6 % | met | runner |
| energy | extracted | tt | 27 | 1.00 | 132.8 fJ | vid− | ≤ 250 fJ | +117.2 fJ | +46.9 % | met | runner |
| energy | extracted | tt | 85 | 0.70 | 122.2 fJ | vid− | ≤ 250 fJ | +127.8 fJ | +51.1 % | met | runner |
| energy | extracted | tt | 85 | 0.85 | 135.6 fJ | vid− | ≤ 250 fJ | +114.4 fJ | +45.8 % | met | runner |
| energy | extracted | tt | 85 | 1.00 | 151.9 fJ | vid− | ≤ 250 fJ | +98.15 fJ | +39.3 % | met | runner |
| energy | extracted | ss | −40 | 0.70 | 93.24 fJ | vid− | ≤ 250 fJ | +156.8 fJ | +62.7 % | met | runner |
| energy | extracted | ss | −40 | 0.85 | 103.6 fJ | vid− | ≤ 250 fJ | +146.4 fJ | +58.6 % | met | runner |
| energy | extracted | ss | −40 | 1.00 | 114.8 fJ | vid− | ≤ 250 fJ | +135.2 fJ | +54.1 % | met | runner |
| energy | extracted | ss | 27 | 0.70 | 101.2 fJ | vid− | ≤ 250 fJ | +148.8 fJ | +59.5 % | met | runner |
| energy | extracted | ss | 27 | 0.85 | 112 fJ | vid− | ≤ 250 fJ | +138 fJ | +55.2 % | met | runner |
| energy | extracted | ss | 27 | 1.00 | 124.6 fJ | vid− | ≤ 250 fJ | +125.4 fJ | +50.1 % | met | runner |
| energy | extracted | ss | 85 | 0.70 | 110.3 fJ | vid− | ≤ 250 fJ | +139.7 fJ | +55.9 % | met | runner |
| energy | extracted | ss | 85 | 0.85 | 122.2 fJ | vid− | ≤ 250 fJ | +127.8 fJ | +51.1 % | met | runner |
| energy | extracted | ss | 85 | 1.00 | 136.6 fJ | vid− | ≤ 250 fJ | +113.4 fJ | +45.3 % | met | runner |
| energy | extracted | ff | −40 | 0.70 | 100.8 fJ | vid− | ≤ 250 fJ | +149.2 fJ | +59.7 % | met | runner |
| energy | extracted | ff | −40 | 0.85 | 113.4 fJ | vid− | ≤ 250 fJ | +136.6 fJ | +54.6 % | met | runner |
| energy | extracted | ff | −40 | 1.00 | 127.5 fJ | vid− | ≤ 250 fJ | +122.5 fJ | +49.0 % | met | runner |
| energy | extracted | ff | 27 | 0.70 | 118.1 fJ | vid− | ≤ 250 fJ | +131.9 fJ | +52.8 % | met | runner |
| energy | extracted | ff | 27 | 0.85 | 131.8 fJ | vid− | ≤ 250 fJ | +118.2 fJ | +47.3 % | met | runner |
| energy | extracted | ff | 27 | 1.00 | 148 fJ | vid− | ≤ 250 fJ | +102 fJ | +40.8 % | met | runner |
| energy | extracted | ff | 85 | 0.70 | 159.5 fJ | vid− | ≤ 250 fJ | +90.55 fJ | +36.2 % | met | runner |
| energy | extracted | ff | 85 | 0.85 | 174.4 fJ | vid− | ≤ 250 fJ | +75.6 fJ | +30.2 % | met | runner |
| energy | extracted | ff | 85 | 1.00 | 192.4 fJ | vid− | ≤ 250 fJ | +57.55 fJ | +23.0 % | met | runner |
| kickback | schematic | tt | −40 | 0.70 | 7.18 mV | vid+ | ≤ 15 mV | +7.82 mV | +52.1 % | met | cace |
| kickback | schematic | tt | −40 | 0.85 | 9.826 mV | vid+ | ≤ 15 mV | +5.174 mV | +34.5 % | met | cace |
| kickback | schematic | tt | −40 | 1.00 | 12.63 mV | vid+ | ≤ 15 mV | +2.369 mV | +15.8 % | met | cace |
| kickback | schematic | tt | 27 | 0.70 | 8.057 mV | vid+ | ≤ 15 mV | +6.943 mV | +46.3 % | met | cace |
| kickback | schematic | tt | 27 | 0.85 | 10.69 mV | vid+ | ≤ 15 mV | +4.313 mV | +28.8 % | met | cace |
| kickback | schematic | tt | 27 | 1.00 | 13.47 mV | vid+ | ≤ 15 mV | +1.533 mV | +10.2 % | met | cace |
| kickback | schematic | tt | 85 | 0.70 | 8.788 mV | vid+ | ≤ 15 mV | +6.212 mV | +41.4 % | met | cace |
| kickback | schematic | tt | 85 | 0.85 | 11.41 mV | vid+ | ≤ 15 mV | +3.593 mV | +24.0 % | met | cace |
| kickback | schematic | tt | 85 | 1.00 | 14.17 mV | vid+ | ≤ 15 mV | +0.8333 mV | +5.6 % | met | cace |
| kickback | schematic | ss | −40 | 0.70 | 6.617 mV | vid+ | ≤ 15 mV | +8.383 mV | +55.9 % | met | cace |
| kickback | schematic | ss | −40 | 0.85 | 9.224 mV | vid+ | ≤ 15 mV | +5.776 mV | +38.5 % | met | cace |
| kickback | schematic | ss | −40 | 1.00 | 12 mV | vid+ | ≤ 15 mV | +2.999 mV | +20.0 % | met | cace |
| kickback | schematic | ss | 27 | 0.70 | 7.505 mV | vid+ | ≤ 15 mV | +7.495 mV | +50.0 % | met | cace |
| kickback | schematic | ss | 27 | 0.85 | 10.09 mV | vid+ | ≤ 15 mV | +4.906 mV | +32.7 % | met | cace |
| kickback | schematic | ss | 27 | 1.00 | 12.85 mV | vid+ | ≤ 15 mV | +2.149 mV | +14.3 % | met | cace |
| kickback | schematic | ss | 85 | 0.70 | 8.255 mV | vid+ | ≤ 15 mV | +6.745 mV | +45.0 % | met | cace |
| kickback | schematic | ss | 85 | 0.85 | 10.83 mV | vid+ | ≤ 15 mV | +4.168 mV | +27.8 % | met | cace |
| kickback | schematic | ss | 85 | 1.00 | 13.57 mV | vid+ | ≤ 15 mV | +1.432 mV | +9.5 % | met | cace |
| kickback | schematic | ff | −40 | 0.70 | 7.75 mV | vid+ | ≤ 15 mV | +7.25 mV | +48.3 % | met | cace |
| kickback | schematic | ff | −40 | 0.85 | 10.43 mV | vid+ | ≤ 15 mV | +4.565 mV | +30.4 % | met | cace |
| kickback | schematic | ff | −40 | 1.00 | 13.26 mV | vid+ | ≤ 15 mV | +1.739 mV | +11.6 % | met | cace |
| kickback | schematic | ff | 27 | 0.70 | 8.611 mV | vid+ | ≤ 15 mV | +6.389 mV | +42.6 % | met | cace |
| kickback | schematic | ff | 27 | 0.85 | 11.28 mV | vid+ | ≤ 15 mV | +3.724 mV | +24.8 % | met | cace |
| kickback | schematic | ff | 27 | 1.00 | 14.08 mV | vid− | ≤ 15 mV | +0.9199 mV | +6.1 % | met | cace |
| kickback | schematic | ff | 85 | 0.70 | 9.307 mV | vid+ | ≤ 15 mV | +5.693 mV | +38.0 % | met | cace |
| kickback | schematic | ff | 85 | 0.85 | 11.94 mV | vid+ | ≤ 15 mV | +3.057 mV | +20.4 % | met | cace |
| kickback | schematic | ff | 85 | 1.00 | 14.73 mV | vid+ | ≤ 15 mV | +0.2726 mV | +1.8 % | met | cace |
| kickback | extracted | tt | −40 | 0.70 | 7.528 mV | vid+ | ≤ 15 mV | +7.472 mV | +49.8 % | met | runner |
| kickback | extracted | tt | −40 | 0.85 | 10.23 mV | vid− | ≤ 15 mV | +4.766 mV | +31.8 % | met | runner |
| kickback | extracted | tt | −40 | 1.00 | 13.08 mV | vid− | ≤ 15 mV | +1.917 mV | +12.8 % | met | runner |
| kickback | extracted | tt | 27 | 0.70 | 8.427 mV | vid+ | ≤ 15 mV | +6.573 mV | +43.8 % | met | runner |
| kickback | extracted | tt | 27 | 0.85 | 11.11 mV | vid− | ≤ 15 mV | +3.891 mV | +25.9 % | met | runner |
| kickback | extracted | tt | 27 | 1.00 | 13.93 mV | vid− | ≤ 15 mV | +1.068 mV | +7.1 % | met | runner |
| kickback | extracted | tt | 85 | 0.70 | 9.188 mV | vid− | ≤ 15 mV | +5.812 mV | +38.7 % | met | runner |
| kickback | extracted | tt | 85 | 0.85 | 11.84 mV | vid− | ≤ 15 mV | +3.16 mV | +21.1 % | met | runner |
| kickback | extracted | tt | 85 | 1.00 | 14.64 mV | vid− | ≤ 15 mV | +0.3588 mV | +2.4 % | met | runner |
| kickback | extracted | ss | −40 | 0.70 | 6.954 mV | vid+ | ≤ 15 mV | +8.046 mV | +53.6 % | met | runner |
| kickback | extracted | ss | −40 | 0.85 | 9.62 mV | vid− | ≤ 15 mV | +5.38 mV | +35.9 % | met | runner |
| kickback | extracted | ss | −40 | 1.00 | 12.45 mV | vid− | ≤ 15 mV | +2.554 mV | +17.0 % | met | runner |
| kickback | extracted | ss | 27 | 0.70 | 7.864 mV | vid+ | ≤ 15 mV | +7.136 mV | +47.6 % | met | runner |
| kickback | extracted | ss | 27 | 0.85 | 10.51 mV | vid− | ≤ 15 mV | +4.494 mV | +30.0 % | met | runner |
| kickback | extracted | ss | 27 | 1.00 | 13.31 mV | vid− | ≤ 15 mV | +1.695 mV | +11.3 % | met | runner |
| kickback | extracted | ss | 85 | 0.70 | 8.643 mV | vid− | ≤ 15 mV | +6.357 mV | +42.4 % | met | runner |
| kickback | extracted | ss | 85 | 0.85 | 11.26 mV | vid− | ≤ 15 mV | +3.744 mV | +25.0 % | met | runner |
| kickback | extracted | ss | 85 | 1.00 | 14.03 mV | vid− | ≤ 15 mV | +0.9657 mV | +6.4 % | met | runner |
| kickback | extracted | ff | −40 | 0.70 | 8.109 mV | vid+ | ≤ 15 mV | +6.891 mV | +45.9 % | met | runner |
| kickback | extracted | ff | −40 | 0.85 | 10.85 mV | vid− | ≤ 15 mV | +4.147 mV | +27.6 % | met | runner |
| kickback | extracted | ff | −40 | 1.00 | 13.72 mV | vid− | ≤ 15 mV | +1.278 mV | +8.5 % | met | runner |
| kickback | extracted | ff | 27 | 0.70 | 8.992 mV | vid+ | ≤ 15 mV | +6.007 mV | +40.0 % | met | runner |
| kickback | extracted | ff | 27 | 0.85 | 11.71 mV | vid− | ≤ 15 mV | +3.294 mV | +22.0 % | met | runner |
| kickback | extracted | ff | 27 | 1.00 | 14.55 mV | vid− | ≤ 15 mV | +0.4477 mV | +3.0 % | met | runner |
| kickback | extracted | ff | 85 | 0.70 | 9.71 mV | vid+ | ≤ 15 mV | +5.29 mV | +35.3 % | met | runner |
| kickback | extracted | ff | 85 | 0.85 | 12.38 mV | vid− | ≤ 15 mV | +2.615 mV | +17.4 % | met | runner |
| kickback | extracted | ff | 85 | 1.00 | 15.21 mV | vid− | ≤ 15 mV | −0.211 mV | −1.4 % | MISSED | runner |
| area | layout | - | - | - | 272.1 µm² | - | ≤ 800 µm² | +527.9 µm² | +66.0 % | met | lef |

- offset: not measured in this run
- noise: not measured in this run
- delay: worst 1.384 ns at extracted ss −40 °C vcm 0.70 V vid−, limit ≤ 3 ns, margin +1.616 ns (+53.9 %): met at all 54 conditions
- energy: worst 192.4 fJ at extracted ff 85 °C vcm 1.00 V vid−, limit ≤ 250 fJ, margin +57.55 fJ (+23.0 %): met at all 54 conditions
- kickback: worst 15.21 mV at extracted ff 85 °C vcm 1.00 V vid−, limit ≤ 15 mV, margin −0.211 mV (−1.4 %): MISSED at 1 of 54 conditions
- area: worst 272.1 µm² at layout, limit ≤ 800 µm², margin +527.9 µm² (+66.0 %): met at its one condition

## Checks

| check | verdict | detail |
|---|---|---|
| drc | pass | drc(full) total 0 |
| drc gds | pass | drc(full) on the GDS read back, total 0 |
| lvs | pass | Circuits match uniquely. |
| extraction | pass | sky130_fd_pr__nfet_01v8_lvt 7 (20 µm), sky130_fd_pr__pfet_01v8_lvt 8 (12 µm); C latn 3.95 fF in 12, latp 3.95 fF in 12, sn 2.53 fF in 8, sp 2.5 fF in 8, outp 1.35 fF in 7, outn 1.51 fF in 7 |
| area independent | pass | LEF 11.560x23.540 = 272.12 µm²; GDS bbox 11.560x23.540 = 272.12 µm² |
| lef pins | pass | every pin reachable by a router |
| sign schematic | pass | 54 values, limit ≥ 1 |
| delay independent schematic | pass | 54 pairs (below) |
| delay_od independent schematic | pass | 24 pairs (below) |
| energy independent schematic | pass | 54 pairs (below) |
| kickback independent schematic | pass | 54 pairs (below) |
| dv_out independent schematic | pass | 54 pairs (below) |
| dv_tdr independent schematic | pass | 20 pairs (below) |
| sign extracted | pass | 54 values, limit ≥ 1 |
| delay independent extracted | pass | 54 pairs (below) |
| dv_out independent extracted | pass | 54 pairs (below) |
| kickback independent extracted | pass | 54 pairs (below) |
| dv_tdr independent extracted | pass | 20 pairs (below) |
| delay_od independent extracted | pass | 24 pairs (below) |
| energy independent extracted | pass | 54 pairs (below) |

delay independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 0.6471 ns | 0.6485 ns | pass | agree within ±5% (+0.22%) |
| ff | −40 | 0.70 | - | 0.6471 ns | 0.6485 ns | pass | agree within ±5% (+0.22%) |
| ff | −40 | 0.85 | + | 0.517 ns | 0.5175 ns | pass | agree within ±5% (+0.09%) |
| ff | −40 | 0.85 | - | 0.517 ns | 0.5175 ns | pass | agree within ±5% (+0.09%) |
| ff | −40 | 1.00 | + | 0.5258 ns | 0.5252 ns | pass | agree within ±5% (-0.10%) |
| ff | −40 | 1.00 | - | 0.5258 ns | 0.5252 ns | pass | agree within ±5% (-0.10%) |
| ff | 27 | 0.70 | + | 0.6832 ns | 0.6839 ns | pass | agree within ±5% (+0.10%) |
| ff | 27 | 0.70 | - | 0.6832 ns | 0.6839 ns | pass | agree within ±5% (+0.10%) |
| ff | 27 | 0.85 | + | 0.5899 ns | 0.59 ns | pass | agree within ±5% (+0.01%) |
| ff | 27 | 0.85 | - | 0.5899 ns | 0.59 ns | pass | agree within ±5% (+0.01%) |
| ff | 27 | 1.00 | + | 0.5991 ns | 0.5984 ns | pass | agree within ±5% (-0.11%) |
| ff | 27 | 1.00 | - | 0.5991 ns | 0.5984 ns | pass | agree within ±5% (-0.11%) |
| ff | 85 | 0.70 | + | 0.7286 ns | 0.7286 ns | pass | agree within ±5% (-0.01%) |
| ff | 85 | 0.70 | - | 0.7286 ns | 0.7286 ns | pass | agree within ±5% (-0.01%) |
| ff | 85 | 0.85 | + | 0.6491 ns | 0.6489 ns | pass | agree within ±5% (-0.02%) |
| ff | 85 | 0.85 | - | 0.6491 ns | 0.6489 ns | pass | agree within ±5% (-0.02%) |
| ff | 85 | 1.00 | + | 0.6598 ns | 0.6594 ns | pass | agree within ±5% (-0.06%) |
| ff | 85 | 1.00 | - | 0.6598 ns | 0.6594 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.70 | + | 1.037 ns | 1.036 ns | pass | agree within ±5% (-0.04%) |
| ss | −40 | 0.70 | - | 1.037 ns | 1.036 ns | pass | agree within ±5% (-0.04%) |
| ss | −40 | 0.85 | + | 0.7312 ns | 0.7308 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.85 | - | 0.7312 ns | 0.7308 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 1.00 | + | 0.7754 ns | 0.7719 ns | pass | agree within ±5% (-0.45%) |
| ss | −40 | 1.00 | - | 0.7754 ns | 0.7719 ns | pass | agree within ±5% (-0.45%) |
| ss | 27 | 0.70 | + | 0.9816 ns | 0.9808 ns | pass | agree within ±5% (-0.08%) |
| ss | 27 | 0.70 | - | 0.9816 ns | 0.9808 ns | pass | agree within ±5% (-0.08%) |
| ss | 27 | 0.85 | + | 0.7937 ns | 0.793 ns | pass | agree within ±5% (-0.09%) |
| ss | 27 | 0.85 | - | 0.7937 ns | 0.793 ns | pass | agree within ±5% (-0.09%) |
| ss | 27 | 1.00 | + | 0.8223 ns | 0.8204 ns | pass | agree within ±5% (-0.23%) |
| ss | 27 | 1.00 | - | 0.8223 ns | 0.8204 ns | pass | agree within ±5% (-0.23%) |
| ss | 85 | 0.70 | + | 0.9858 ns | 0.9849 ns | pass | agree within ±5% (-0.09%) |
| ss | 85 | 0.70 | - | 0.9858 ns | 0.9849 ns | pass | agree within ±5% (-0.09%) |
| ss | 85 | 0.85 | + | 0.8402 ns | 0.839 ns | pass | agree within ±5% (-0.14%) |
| ss | 85 | 0.85 | - | 0.8402 ns | 0.839 ns | pass | agree within ±5% (-0.14%) |
| ss | 85 | 1.00 | + | 0.86 ns | 0.8583 ns | pass | agree within ±5% (-0.19%) |
| ss | 85 | 1.00 | - | 0.86 ns | 0.8583 ns | pass | agree within ±5% (-0.19%) |
| tt | −40 | 0.70 | + | 0.7969 ns | 0.7978 ns | pass | agree within ±5% (+0.11%) |
| tt | −40 | 0.70 | - | 0.7969 ns | 0.7978 ns | pass | agree within ±5% (+0.11%) |
| tt | −40 | 0.85 | + | 0.6036 ns | 0.6037 ns | pass | agree within ±5% (+0.02%) |
| tt | −40 | 0.85 | - | 0.6036 ns | 0.6037 ns | pass | agree within ±5% (+0.02%) |
| tt | −40 | 1.00 | + | 0.6184 ns | 0.6165 ns | pass | agree within ±5% (-0.31%) |
| tt | −40 | 1.00 | - | 0.6184 ns | 0.6165 ns | pass | agree within ±5% (-0.31%) |
| tt | 27 | 0.70 | + | 0.8013 ns | 0.8015 ns | pass | agree within ±5% (+0.02%) |
| tt | 27 | 0.70 | - | 0.8013 ns | 0.8015 ns | pass | agree within ±5% (+0.02%) |
| tt | 27 | 0.85 | + | 0.6725 ns | 0.6725 ns | pass | agree within ±5% (-0.00%) |
| tt | 27 | 0.85 | - | 0.6725 ns | 0.6725 ns | pass | agree within ±5% (-0.00%) |
| tt | 27 | 1.00 | + | 0.6862 ns | 0.6847 ns | pass | agree within ±5% (-0.21%) |
| tt | 27 | 1.00 | - | 0.6862 ns | 0.6847 ns | pass | agree within ±5% (-0.21%) |
| tt | 85 | 0.70 | + | 0.8307 ns | 0.8304 ns | pass | agree within ±5% (-0.04%) |
| tt | 85 | 0.70 | - | 0.8307 ns | 0.8304 ns | pass | agree within ±5% (-0.04%) |
| tt | 85 | 0.85 | + | 0.7261 ns | 0.7255 ns | pass | agree within ±5% (-0.09%) |
| tt | 85 | 0.85 | - | 0.7261 ns | 0.7255 ns | pass | agree within ±5% (-0.09%) |
| tt | 85 | 1.00 | + | 0.7385 ns | 0.7371 ns | pass | agree within ±5% (-0.20%) |
| tt | 85 | 1.00 | - | 0.7385 ns | 0.7371 ns | pass | agree within ±5% (-0.20%) |

delay_od independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ss | −40 | 0.70 | + | 1.968e−09 | 1.968e−09 | pass | agree within ±5% (-0.02%) |
| ss | −40 | 0.70 | + | 1.516e−09 | 1.515e−09 | pass | agree within ±5% (-0.03%) |
| ss | −40 | 0.70 | + | 1.345e−09 | 1.345e−09 | pass | agree within ±5% (-0.03%) |
| ss | −40 | 0.70 | + | 1.037e−09 | 1.036e−09 | pass | agree within ±5% (-0.04%) |
| ss | −40 | 0.70 | + | 8.764e−10 | 8.759e−10 | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.70 | + | 6.497e−10 | 6.492e−10 | pass | agree within ±5% (-0.08%) |
| ss | −40 | 0.70 | - | 1.968e−09 | 1.968e−09 | pass | agree within ±5% (-0.02%) |
| ss | −40 | 0.70 | - | 1.516e−09 | 1.515e−09 | pass | agree within ±5% (-0.03%) |
| ss | −40 | 0.70 | - | 1.345e−09 | 1.345e−09 | pass | agree within ±5% (-0.03%) |
| ss | −40 | 0.70 | - | 1.037e−09 | 1.036e−09 | pass | agree within ±5% (-0.04%) |
| ss | −40 | 0.70 | - | 8.764e−10 | 8.759e−10 | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.70 | - | 6.497e−10 | 6.492e−10 | pass | agree within ±5% (-0.08%) |
| tt | 27 | 0.85 | + | 1.123e−09 | 1.123e−09 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 9.308e−10 | 9.307e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 8.502e−10 | 8.501e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 6.725e−10 | 6.725e−10 | pass | agree within ±5% (-0.00%) |
| tt | 27 | 0.85 | + | 5.382e−10 | 5.382e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 4.378e−10 | 4.376e−10 | pass | agree within ±5% (-0.04%) |
| tt | 27 | 0.85 | - | 1.123e−09 | 1.123e−09 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 9.308e−10 | 9.307e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 8.502e−10 | 8.501e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 6.725e−10 | 6.725e−10 | pass | agree within ±5% (-0.00%) |
| tt | 27 | 0.85 | - | 5.382e−10 | 5.382e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 4.378e−10 | 4.376e−10 | pass | agree within ±5% (-0.04%) |

energy independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 82.51 fJ | 82.8 fJ | pass | agree within ±5% (+0.36%) |
| ff | −40 | 0.70 | - | 82.49 fJ | 82.8 fJ | pass | agree within ±5% (+0.38%) |
| ff | −40 | 0.85 | + | 94.05 fJ | 94.59 fJ | pass | agree within ±5% (+0.57%) |
| ff | −40 | 0.85 | - | 94.03 fJ | 94.59 fJ | pass | agree within ±5% (+0.60%) |
| ff | −40 | 1.00 | + | 106.1 fJ | 106.9 fJ | pass | agree within ±5% (+0.72%) |
| ff | −40 | 1.00 | - | 106.1 fJ | 106.9 fJ | pass | agree within ±5% (+0.74%) |
| ff | 27 | 0.70 | + | 98.21 fJ | 98.48 fJ | pass | agree within ±5% (+0.27%) |
| ff | 27 | 0.70 | - | 98.21 fJ | 98.48 fJ | pass | agree within ±5% (+0.27%) |
| ff | 27 | 0.85 | + | 109.8 fJ | 110.2 fJ | pass | agree within ±5% (+0.37%) |
| ff | 27 | 0.85 | - | 109.8 fJ | 110.2 fJ | pass | agree within ±5% (+0.37%) |
| ff | 27 | 1.00 | + | 122.3 fJ | 122.8 fJ | pass | agree within ±5% (+0.46%) |
| ff | 27 | 1.00 | - | 122.3 fJ | 122.8 fJ | pass | agree within ±5% (+0.46%) |
| ff | 85 | 0.70 | + | 137.9 fJ | 138.1 fJ | pass | agree within ±5% (+0.15%) |
| ff | 85 | 0.70 | - | 137.9 fJ | 138.1 fJ | pass | agree within ±5% (+0.16%) |
| ff | 85 | 0.85 | + | 150 fJ | 150.3 fJ | pass | agree within ±5% (+0.21%) |
| ff | 85 | 0.85 | - | 150 fJ | 150.3 fJ | pass | agree within ±5% (+0.22%) |
| ff | 85 | 1.00 | + | 163.1 fJ | 163.5 fJ | pass | agree within ±5% (+0.25%) |
| ff | 85 | 1.00 | - | 163.1 fJ | 163.5 fJ | pass | agree within ±5% (+0.26%) |
| ss | −40 | 0.70 | + | 74.96 fJ | 75.12 fJ | pass | agree within ±5% (+0.22%) |
| ss | −40 | 0.70 | - | 74.95 fJ | 75.12 fJ | pass | agree within ±5% (+0.22%) |
| ss | −40 | 0.85 | + | 84.89 fJ | 85.23 fJ | pass | agree within ±5% (+0.40%) |
| ss | −40 | 0.85 | - | 84.89 fJ | 85.23 fJ | pass | agree within ±5% (+0.39%) |
| ss | −40 | 1.00 | + | 95.34 fJ | 95.86 fJ | pass | agree within ±5% (+0.54%) |
| ss | −40 | 1.00 | - | 95.35 fJ | 95.86 fJ | pass | agree within ±5% (+0.54%) |
| ss | 27 | 0.70 | + | 82.32 fJ | 82.48 fJ | pass | agree within ±5% (+0.19%) |
| ss | 27 | 0.70 | - | 82.33 fJ | 82.48 fJ | pass | agree within ±5% (+0.19%) |
| ss | 27 | 0.85 | + | 92.27 fJ | 92.5 fJ | pass | agree within ±5% (+0.25%) |
| ss | 27 | 0.85 | - | 92.27 fJ | 92.5 fJ | pass | agree within ±5% (+0.24%) |
| ss | 27 | 1.00 | + | 103 fJ | 103.3 fJ | pass | agree within ±5% (+0.32%) |
| ss | 27 | 1.00 | - | 103 fJ | 103.3 fJ | pass | agree within ±5% (+0.31%) |
| ss | 85 | 0.70 | + | 90.58 fJ | 90.76 fJ | pass | agree within ±5% (+0.21%) |
| ss | 85 | 0.70 | - | 90.58 fJ | 90.76 fJ | pass | agree within ±5% (+0.21%) |
| ss | 85 | 0.85 | + | 101 fJ | 101.2 fJ | pass | agree within ±5% (+0.21%) |
| ss | 85 | 0.85 | - | 101 fJ | 101.2 fJ | pass | agree within ±5% (+0.21%) |
| ss | 85 | 1.00 | + | 112.3 fJ | 112.5 fJ | pass | agree within ±5% (+0.23%) |
| ss | 85 | 1.00 | - | 112.3 fJ | 112.5 fJ | pass | agree within ±5% (+0.22%) |
| tt | −40 | 0.70 | + | 78.01 fJ | 78.27 fJ | pass | agree within ±5% (+0.34%) |
| tt | −40 | 0.70 | - | 78.02 fJ | 78.27 fJ | pass | agree within ±5% (+0.33%) |
| tt | −40 | 0.85 | + | 88.61 fJ | 89.11 fJ | pass | agree within ±5% (+0.56%) |
| tt | −40 | 0.85 | - | 88.6 fJ | 89.11 fJ | pass | agree within ±5% (+0.57%) |
| tt | −40 | 1.00 | + | 99.62 fJ | 100.4 fJ | pass | agree within ±5% (+0.75%) |
| tt | −40 | 1.00 | - | 99.61 fJ | 100.4 fJ | pass | agree within ±5% (+0.75%) |
| tt | 27 | 0.70 | + | 87.04 fJ | 87.26 fJ | pass | agree within ±5% (+0.25%) |
| tt | 27 | 0.70 | - | 87.06 fJ | 87.26 fJ | pass | agree within ±5% (+0.23%) |
| tt | 27 | 0.85 | + | 97.73 fJ | 98.1 fJ | pass | agree within ±5% (+0.37%) |
| tt | 27 | 0.85 | - | 97.75 fJ | 98.1 fJ | pass | agree within ±5% (+0.35%) |
| tt | 27 | 1.00 | + | 109.2 fJ | 109.7 fJ | pass | agree within ±5% (+0.41%) |
| tt | 27 | 1.00 | - | 109.2 fJ | 109.7 fJ | pass | agree within ±5% (+0.40%) |
| tt | 85 | 0.70 | + | 101.7 fJ | 101.9 fJ | pass | agree within ±5% (+0.20%) |
| tt | 85 | 0.70 | - | 101.7 fJ | 101.9 fJ | pass | agree within ±5% (+0.20%) |
| tt | 85 | 0.85 | + | 112.9 fJ | 113.2 fJ | pass | agree within ±5% (+0.24%) |
| tt | 85 | 0.85 | - | 112.9 fJ | 113.2 fJ | pass | agree within ±5% (+0.24%) |
| tt | 85 | 1.00 | + | 125 fJ | 125.4 fJ | pass | agree within ±5% (+0.27%) |
| tt | 85 | 1.00 | - | 125 fJ | 125.4 fJ | pass | agree within ±5% (+0.26%) |

kickback independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 7.75 mV | 7.798 mV | pass | agree within ±5% (+0.62%) |
| ff | −40 | 0.70 | - | 7.749 mV | 7.797 mV | pass | agree within ±5% (+0.62%) |
| ff | −40 | 0.85 | + | 10.43 mV | 10.48 mV | pass | agree within ±5% (+0.39%) |
| ff | −40 | 0.85 | - | 10.43 mV | 10.47 mV | pass | agree within ±5% (+0.39%) |
| ff | −40 | 1.00 | + | 13.26 mV | 13.29 mV | pass | agree within ±5% (+0.24%) |
| ff | −40 | 1.00 | - | 13.26 mV | 13.29 mV | pass | agree within ±5% (+0.24%) |
| ff | 27 | 0.70 | + | 8.611 mV | 8.655 mV | pass | agree within ±5% (+0.51%) |
| ff | 27 | 0.70 | - | 8.61 mV | 8.654 mV | pass | agree within ±5% (+0.51%) |
| ff | 27 | 0.85 | + | 11.28 mV | 11.31 mV | pass | agree within ±5% (+0.28%) |
| ff | 27 | 0.85 | - | 11.28 mV | 11.31 mV | pass | agree within ±5% (+0.28%) |
| ff | 27 | 1.00 | + | 14.08 mV | 14.11 mV | pass | agree within ±5% (+0.22%) |
| ff | 27 | 1.00 | - | 14.08 mV | 14.11 mV | pass | agree within ±5% (+0.22%) |
| ff | 85 | 0.70 | + | 9.307 mV | 9.347 mV | pass | agree within ±5% (+0.43%) |
| ff | 85 | 0.70 | - | 9.307 mV | 9.347 mV | pass | agree within ±5% (+0.43%) |
| ff | 85 | 0.85 | + | 11.94 mV | 11.98 mV | pass | agree within ±5% (+0.32%) |
| ff | 85 | 0.85 | - | 11.94 mV | 11.98 mV | pass | agree within ±5% (+0.32%) |
| ff | 85 | 1.00 | + | 14.73 mV | 14.76 mV | pass | agree within ±5% (+0.22%) |
| ff | 85 | 1.00 | - | 14.73 mV | 14.76 mV | pass | agree within ±5% (+0.22%) |
| ss | −40 | 0.70 | + | 6.617 mV | 6.667 mV | pass | agree within ±5% (+0.76%) |
| ss | −40 | 0.70 | - | 6.617 mV | 6.667 mV | pass | agree within ±5% (+0.76%) |
| ss | −40 | 0.85 | + | 9.224 mV | 9.273 mV | pass | agree within ±5% (+0.53%) |
| ss | −40 | 0.85 | - | 9.224 mV | 9.273 mV | pass | agree within ±5% (+0.53%) |
| ss | −40 | 1.00 | + | 12 mV | 12.03 mV | pass | agree within ±5% (+0.28%) |
| ss | −40 | 1.00 | - | 12 mV | 12.03 mV | pass | agree within ±5% (+0.28%) |
| ss | 27 | 0.70 | + | 7.505 mV | 7.554 mV | pass | agree within ±5% (+0.64%) |
| ss | 27 | 0.70 | - | 7.505 mV | 7.553 mV | pass | agree within ±5% (+0.64%) |
| ss | 27 | 0.85 | + | 10.09 mV | 10.13 mV | pass | agree within ±5% (+0.39%) |
| ss | 27 | 0.85 | - | 10.09 mV | 10.13 mV | pass | agree within ±5% (+0.39%) |
| ss | 27 | 1.00 | + | 12.85 mV | 12.89 mV | pass | agree within ±5% (+0.27%) |
| ss | 27 | 1.00 | - | 12.85 mV | 12.89 mV | pass | agree within ±5% (+0.27%) |
| ss | 85 | 0.70 | + | 8.255 mV | 8.292 mV | pass | agree within ±5% (+0.45%) |
| ss | 85 | 0.70 | - | 8.254 mV | 8.291 mV | pass | agree within ±5% (+0.45%) |
| ss | 85 | 0.85 | + | 10.83 mV | 10.87 mV | pass | agree within ±5% (+0.31%) |
| ss | 85 | 0.85 | - | 10.83 mV | 10.87 mV | pass | agree within ±5% (+0.31%) |
| ss | 85 | 1.00 | + | 13.57 mV | 13.6 mV | pass | agree within ±5% (+0.25%) |
| ss | 85 | 1.00 | - | 13.57 mV | 13.6 mV | pass | agree within ±5% (+0.25%) |
| tt | −40 | 0.70 | + | 7.18 mV | 7.23 mV | pass | agree within ±5% (+0.69%) |
| tt | −40 | 0.70 | - | 7.18 mV | 7.229 mV | pass | agree within ±5% (+0.68%) |
| tt | −40 | 0.85 | + | 9.826 mV | 9.873 mV | pass | agree within ±5% (+0.48%) |
| tt | −40 | 0.85 | - | 9.826 mV | 9.873 mV | pass | agree within ±5% (+0.48%) |
| tt | −40 | 1.00 | + | 12.63 mV | 12.66 mV | pass | agree within ±5% (+0.25%) |
| tt | −40 | 1.00 | - | 12.63 mV | 12.66 mV | pass | agree within ±5% (+0.25%) |
| tt | 27 | 0.70 | + | 8.057 mV | 8.104 mV | pass | agree within ±5% (+0.59%) |
| tt | 27 | 0.70 | - | 8.057 mV | 8.104 mV | pass | agree within ±5% (+0.58%) |
| tt | 27 | 0.85 | + | 10.69 mV | 10.72 mV | pass | agree within ±5% (+0.32%) |
| tt | 27 | 0.85 | - | 10.69 mV | 10.72 mV | pass | agree within ±5% (+0.32%) |
| tt | 27 | 1.00 | + | 13.47 mV | 13.5 mV | pass | agree within ±5% (+0.24%) |
| tt | 27 | 1.00 | - | 13.47 mV | 13.5 mV | pass | agree within ±5% (+0.24%) |
| tt | 85 | 0.70 | + | 8.788 mV | 8.829 mV | pass | agree within ±5% (+0.46%) |
| tt | 85 | 0.70 | - | 8.788 mV | 8.828 mV | pass | agree within ±5% (+0.45%) |
| tt | 85 | 0.85 | + | 11.41 mV | 11.44 mV | pass | agree within ±5% (+0.28%) |
| tt | 85 | 0.85 | - | 11.41 mV | 11.44 mV | pass | agree within ±5% (+0.28%) |
| tt | 85 | 1.00 | + | 14.17 mV | 14.2 mV | pass | agree within ±5% (+0.22%) |
| tt | 85 | 1.00 | - | 14.17 mV | 14.2 mV | pass | agree within ±5% (+0.22%) |

dv_out independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 326.7 mV | 323 mV | pass | agree within ±10% (-1.15%) |
| ff | −40 | 0.70 | - | 326.7 mV | 323 mV | pass | agree within ±10% (-1.15%) |
| ff | −40 | 0.85 | + | 809.8 mV | 808.9 mV | pass | agree within ±10% (-0.11%) |
| ff | −40 | 0.85 | - | 809.8 mV | 808.9 mV | pass | agree within ±10% (-0.11%) |
| ff | −40 | 1.00 | + | 746.4 mV | 750.3 mV | pass | agree within ±10% (+0.52%) |
| ff | −40 | 1.00 | - | 746.4 mV | 750.3 mV | pass | agree within ±10% (+0.52%) |
| ff | 27 | 0.70 | + | 210.3 mV | 209.3 mV | pass | agree within ±10% (-0.49%) |
| ff | 27 | 0.70 | - | 210.3 mV | 209.3 mV | pass | agree within ±10% (-0.49%) |
| ff | 27 | 0.85 | + | 408.5 mV | 409 mV | pass | agree within ±10% (+0.10%) |
| ff | 27 | 0.85 | - | 408.5 mV | 409 mV | pass | agree within ±10% (+0.10%) |
| ff | 27 | 1.00 | + | 347.4 mV | 350.2 mV | pass | agree within ±10% (+0.82%) |
| ff | 27 | 1.00 | - | 347.4 mV | 350.2 mV | pass | agree within ±10% (+0.82%) |
| ff | 85 | 0.70 | + | 137.7 mV | 137.8 mV | pass | agree within ±10% (+0.10%) |
| ff | 85 | 0.70 | - | 137.7 mV | 137.8 mV | pass | agree within ±10% (+0.10%) |
| ff | 85 | 0.85 | + | 219.6 mV | 219.9 mV | pass | agree within ±10% (+0.15%) |
| ff | 85 | 0.85 | - | 219.6 mV | 219.9 mV | pass | agree within ±10% (+0.15%) |
| ff | 85 | 1.00 | + | 178.5 mV | 179.2 mV | pass | agree within ±10% (+0.39%) |
| ff | 85 | 1.00 | - | 178.5 mV | 179.2 mV | pass | agree within ±10% (+0.39%) |
| ss | −40 | 0.70 | + | 99.36 mV | 99.62 mV | pass | agree within ±10% (+0.26%) |
| ss | −40 | 0.70 | - | 99.36 mV | 99.62 mV | pass | agree within ±10% (+0.26%) |
| ss | −40 | 0.85 | + | 373.6 mV | 374.5 mV | pass | agree within ±10% (+0.23%) |
| ss | −40 | 0.85 | - | 373.6 mV | 374.5 mV | pass | agree within ±10% (+0.23%) |
| ss | −40 | 1.00 | + | 282.8 mV | 287.7 mV | pass | agree within ±10% (+1.72%) |
| ss | −40 | 1.00 | - | 282.8 mV | 287.7 mV | pass | agree within ±10% (+1.72%) |
| ss | 27 | 0.70 | + | 98.45 mV | 98.92 mV | pass | agree within ±10% (+0.47%) |
| ss | 27 | 0.70 | - | 98.45 mV | 98.92 mV | pass | agree within ±10% (+0.47%) |
| ss | 27 | 0.85 | + | 210.9 mV | 211.8 mV | pass | agree within ±10% (+0.43%) |
| ss | 27 | 0.85 | - | 210.9 mV | 211.8 mV | pass | agree within ±10% (+0.43%) |
| ss | 27 | 1.00 | + | 160.3 mV | 162.2 mV | pass | agree within ±10% (+1.21%) |
| ss | 27 | 1.00 | - | 160.3 mV | 162.2 mV | pass | agree within ±10% (+1.21%) |
| ss | 85 | 0.70 | + | 76.53 mV | 77.01 mV | pass | agree within ±10% (+0.63%) |
| ss | 85 | 0.70 | - | 76.53 mV | 77.01 mV | pass | agree within ±10% (+0.63%) |
| ss | 85 | 0.85 | + | 125.9 mV | 127 mV | pass | agree within ±10% (+0.81%) |
| ss | 85 | 0.85 | - | 125.9 mV | 127 mV | pass | agree within ±10% (+0.81%) |
| ss | 85 | 1.00 | + | 96.61 mV | 97.82 mV | pass | agree within ±10% (+1.26%) |
| ss | 85 | 1.00 | - | 96.67 mV | 97.82 mV | pass | agree within ±10% (+1.19%) |
| tt | −40 | 0.70 | + | 191.5 mV | 190.7 mV | pass | agree within ±10% (-0.44%) |
| tt | −40 | 0.70 | - | 191.5 mV | 190.7 mV | pass | agree within ±10% (-0.44%) |
| tt | −40 | 0.85 | + | 556.5 mV | 556.7 mV | pass | agree within ±10% (+0.05%) |
| tt | −40 | 0.85 | - | 556.5 mV | 556.7 mV | pass | agree within ±10% (+0.05%) |
| tt | −40 | 1.00 | + | 466.1 mV | 474 mV | pass | agree within ±10% (+1.69%) |
| tt | −40 | 1.00 | - | 466.1 mV | 474 mV | pass | agree within ±10% (+1.69%) |
| tt | 27 | 0.70 | + | 141.7 mV | 141.6 mV | pass | agree within ±10% (-0.05%) |
| tt | 27 | 0.70 | - | 141.7 mV | 141.6 mV | pass | agree within ±10% (-0.05%) |
| tt | 27 | 0.85 | + | 290 mV | 290.3 mV | pass | agree within ±10% (+0.07%) |
| tt | 27 | 0.85 | - | 290 mV | 290.3 mV | pass | agree within ±10% (+0.07%) |
| tt | 27 | 1.00 | + | 236.8 mV | 240 mV | pass | agree within ±10% (+1.36%) |
| tt | 27 | 1.00 | - | 236.8 mV | 240 mV | pass | agree within ±10% (+1.36%) |
| tt | 85 | 0.70 | + | 100.9 mV | 101.2 mV | pass | agree within ±10% (+0.30%) |
| tt | 85 | 0.70 | - | 100.9 mV | 101.2 mV | pass | agree within ±10% (+0.30%) |
| tt | 85 | 0.85 | + | 168.4 mV | 169.3 mV | pass | agree within ±10% (+0.53%) |
| tt | 85 | 0.85 | - | 168.4 mV | 169.3 mV | pass | agree within ±10% (+0.53%) |
| tt | 85 | 1.00 | + | 134.8 mV | 136.7 mV | pass | agree within ±10% (+1.40%) |
| tt | 85 | 1.00 | - | 134.9 mV | 136.7 mV | pass | agree within ±10% (+1.32%) |

dv_tdr independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ss | −40 | 0.70 | + | 0.09723 | 0.09787 | pass | agree within ±10% (+0.65%) |
| ss | −40 | 0.70 | + | 0.09936 | 0.09962 | pass | agree within ±10% (+0.26%) |
| ss | −40 | 0.70 | + | 0.07363 | 0.07199 | pass | agree within ±10% (-2.23%) |
| ss | −40 | 0.70 | + | −0.007777 | −0.007756 | pass | agree within ±10% (+0.27%) |
| ss | −40 | 0.70 | + | 0.09848 | 0.09945 | pass | agree within ±10% (+0.98%) |
| ss | −40 | 0.70 | - | 0.09723 | 0.09787 | pass | agree within ±10% (+0.65%) |
| ss | −40 | 0.70 | - | 0.09936 | 0.09962 | pass | agree within ±10% (+0.26%) |
| ss | −40 | 0.70 | - | 0.07363 | 0.07199 | pass | agree within ±10% (-2.23%) |
| ss | −40 | 0.70 | - | −0.007777 | −0.007756 | pass | agree within ±10% (+0.27%) |
| ss | −40 | 0.70 | - | 0.09848 | 0.09945 | pass | agree within ±10% (+0.98%) |
| tt | 27 | 0.85 | + | 0.3107 | 0.3147 | pass | agree within ±10% (+1.31%) |
| tt | 27 | 0.85 | + | 0.29 | 0.2903 | pass | agree within ±10% (+0.07%) |
| tt | 27 | 0.85 | + | 0.2499 | 0.2506 | pass | agree within ±10% (+0.27%) |
| tt | 27 | 0.85 | + | 0.08897 | 0.08668 | pass | agree within ±10% (-2.58%) |
| tt | 27 | 0.85 | + | 0.3075 | 0.3111 | pass | agree within ±10% (+1.18%) |
| tt | 27 | 0.85 | - | 0.3107 | 0.3147 | pass | agree within ±10% (+1.31%) |
| tt | 27 | 0.85 | - | 0.29 | 0.2903 | pass | agree within ±10% (+0.07%) |
| tt | 27 | 0.85 | - | 0.2499 | 0.2506 | pass | agree within ±10% (+0.27%) |
| tt | 27 | 0.85 | - | 0.08897 | 0.08668 | pass | agree within ±10% (-2.58%) |
| tt | 27 | 0.85 | - | 0.3075 | 0.3111 | pass | agree within ±10% (+1.18%) |

delay independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 0.7989 ns | 0.7999 ns | pass | agree within ±5% (+0.12%) |
| ff | −40 | 0.70 | - | 0.8108 ns | 0.8119 ns | pass | agree within ±5% (+0.13%) |
| ff | −40 | 0.85 | + | 0.6185 ns | 0.619 ns | pass | agree within ±5% (+0.08%) |
| ff | −40 | 0.85 | - | 0.6548 ns | 0.6551 ns | pass | agree within ±5% (+0.05%) |
| ff | −40 | 1.00 | + | 0.6134 ns | 0.6132 ns | pass | agree within ±5% (-0.03%) |
| ff | −40 | 1.00 | - | 0.7031 ns | 0.7019 ns | pass | agree within ±5% (-0.18%) |
| ff | 27 | 0.70 | + | 0.8267 ns | 0.8272 ns | pass | agree within ±5% (+0.05%) |
| ff | 27 | 0.70 | - | 0.8413 ns | 0.8418 ns | pass | agree within ±5% (+0.06%) |
| ff | 27 | 0.85 | + | 0.6915 ns | 0.6917 ns | pass | agree within ±5% (+0.03%) |
| ff | 27 | 0.85 | - | 0.7327 ns | 0.7328 ns | pass | agree within ±5% (+0.03%) |
| ff | 27 | 1.00 | + | 0.6834 ns | 0.6831 ns | pass | agree within ±5% (-0.04%) |
| ff | 27 | 1.00 | - | 0.7821 ns | 0.7808 ns | pass | agree within ±5% (-0.16%) |
| ff | 85 | 0.70 | + | 0.8723 ns | 0.8722 ns | pass | agree within ±5% (-0.02%) |
| ff | 85 | 0.70 | - | 0.888 ns | 0.8879 ns | pass | agree within ±5% (-0.02%) |
| ff | 85 | 0.85 | + | 0.7536 ns | 0.7533 ns | pass | agree within ±5% (-0.05%) |
| ff | 85 | 0.85 | - | 0.7975 ns | 0.7973 ns | pass | agree within ±5% (-0.03%) |
| ff | 85 | 1.00 | + | 0.7447 ns | 0.7442 ns | pass | agree within ±5% (-0.07%) |
| ff | 85 | 1.00 | - | 0.8494 ns | 0.8487 ns | pass | agree within ±5% (-0.08%) |
| ss | −40 | 0.70 | + | 1.366 ns | 1.365 ns | pass | agree within ±5% (-0.07%) |
| ss | −40 | 0.70 | - | 1.384 ns | 1.383 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.85 | + | 0.9162 ns | 0.9156 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.85 | - | 0.9841 ns | 0.9835 ns | pass | agree within ±5% (-0.06%) |
| ss | −40 | 1.00 | + | 0.9411 ns | 0.9397 ns | pass | agree within ±5% (-0.16%) |
| ss | −40 | 1.00 | - | 1.194 ns | 1.19 ns | pass | agree within ±5% (-0.33%) |
| ss | 27 | 0.70 | + | 1.257 ns | 1.256 ns | pass | agree within ±5% (-0.08%) |
| ss | 27 | 0.70 | - | 1.278 ns | 1.277 ns | pass | agree within ±5% (-0.08%) |
| ss | 27 | 0.85 | + | 0.9708 ns | 0.97 ns | pass | agree within ±5% (-0.09%) |
| ss | 27 | 0.85 | - | 1.038 ns | 1.037 ns | pass | agree within ±5% (-0.07%) |
| ss | 27 | 1.00 | + | 0.9705 ns | 0.9693 ns | pass | agree within ±5% (-0.12%) |
| ss | 27 | 1.00 | - | 1.166 ns | 1.164 ns | pass | agree within ±5% (-0.11%) |
| ss | 85 | 0.70 | + | 1.236 ns | 1.235 ns | pass | agree within ±5% (-0.10%) |
| ss | 85 | 0.70 | - | 1.258 ns | 1.257 ns | pass | agree within ±5% (-0.09%) |
| ss | 85 | 0.85 | + | 1.009 ns | 1.007 ns | pass | agree within ±5% (-0.12%) |
| ss | 85 | 0.85 | - | 1.074 ns | 1.072 ns | pass | agree within ±5% (-0.10%) |
| ss | 85 | 1.00 | + | 0.9976 ns | 0.9964 ns | pass | agree within ±5% (-0.12%) |
| ss | 85 | 1.00 | - | 1.17 ns | 1.169 ns | pass | agree within ±5% (-0.10%) |
| tt | −40 | 0.70 | + | 1.018 ns | 1.018 ns | pass | agree within ±5% (+0.04%) |
| tt | −40 | 0.70 | - | 1.032 ns | 1.032 ns | pass | agree within ±5% (+0.04%) |
| tt | −40 | 0.85 | + | 0.7391 ns | 0.7393 ns | pass | agree within ±5% (+0.02%) |
| tt | −40 | 0.85 | - | 0.7871 ns | 0.7871 ns | pass | agree within ±5% (+0.00%) |
| tt | −40 | 1.00 | + | 0.7402 ns | 0.7393 ns | pass | agree within ±5% (-0.12%) |
| tt | −40 | 1.00 | - | 0.8804 ns | 0.8772 ns | pass | agree within ±5% (-0.37%) |
| tt | 27 | 0.70 | + | 0.9975 ns | 0.9973 ns | pass | agree within ±5% (-0.02%) |
| tt | 27 | 0.70 | - | 1.014 ns | 1.014 ns | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 0.8044 ns | 0.8043 ns | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 0.8553 ns | 0.8552 ns | pass | agree within ±5% (-0.01%) |
| tt | 27 | 1.00 | + | 0.7967 ns | 0.7962 ns | pass | agree within ±5% (-0.07%) |
| tt | 27 | 1.00 | - | 0.9296 ns | 0.928 ns | pass | agree within ±5% (-0.17%) |
| tt | 85 | 0.70 | + | 1.017 ns | 1.016 ns | pass | agree within ±5% (-0.06%) |
| tt | 85 | 0.70 | - | 1.036 ns | 1.035 ns | pass | agree within ±5% (-0.05%) |
| tt | 85 | 0.85 | + | 0.8563 ns | 0.8556 ns | pass | agree within ±5% (-0.08%) |
| tt | 85 | 0.85 | - | 0.9084 ns | 0.9079 ns | pass | agree within ±5% (-0.05%) |
| tt | 85 | 1.00 | + | 0.8451 ns | 0.8442 ns | pass | agree within ±5% (-0.11%) |
| tt | 85 | 1.00 | - | 0.9749 ns | 0.9739 ns | pass | agree within ±5% (-0.10%) |

dv_out independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 141.2 mV | 140.5 mV | pass | agree within ±10% (-0.54%) |
| ff | −40 | 0.70 | - | 128.5 mV | 127.8 mV | pass | agree within ±10% (-0.58%) |
| ff | −40 | 0.85 | + | 393 mV | 392.1 mV | pass | agree within ±10% (-0.23%) |
| ff | −40 | 0.85 | - | 291.9 mV | 291.5 mV | pass | agree within ±10% (-0.13%) |
| ff | −40 | 1.00 | + | 379.6 mV | 380.7 mV | pass | agree within ±10% (+0.28%) |
| ff | −40 | 1.00 | - | 179 mV | 181.1 mV | pass | agree within ±10% (+1.15%) |
| ff | 27 | 0.70 | + | 99.81 mV | 99.65 mV | pass | agree within ±10% (-0.16%) |
| ff | 27 | 0.70 | - | 88.98 mV | 88.74 mV | pass | agree within ±10% (-0.27%) |
| ff | 27 | 0.85 | + | 200.3 mV | 200.2 mV | pass | agree within ±10% (-0.05%) |
| ff | 27 | 0.85 | - | 140 mV | 139.9 mV | pass | agree within ±10% (-0.04%) |
| ff | 27 | 1.00 | + | 193.9 mV | 194.6 mV | pass | agree within ±10% (+0.38%) |
| ff | 27 | 1.00 | - | 80.27 mV | 81.27 mV | pass | agree within ±10% (+1.24%) |
| ff | 85 | 0.70 | + | 72.26 mV | 72.38 mV | pass | agree within ±10% (+0.18%) |
| ff | 85 | 0.70 | - | 64.14 mV | 64.2 mV | pass | agree within ±10% (+0.10%) |
| ff | 85 | 0.85 | + | 118 mV | 118.4 mV | pass | agree within ±10% (+0.36%) |
| ff | 85 | 0.85 | - | 81.34 mV | 81.51 mV | pass | agree within ±10% (+0.21%) |
| ff | 85 | 1.00 | + | 111.7 mV | 112.3 mV | pass | agree within ±10% (+0.50%) |
| ff | 85 | 1.00 | - | 44.83 mV | 45.14 mV | pass | agree within ±10% (+0.70%) |
| ss | −40 | 0.70 | + | 36.26 mV | 36.78 mV | pass | agree within ±10% (+1.42%) |
| ss | −40 | 0.70 | - | 28.4 mV | 28.92 mV | pass | agree within ±10% (+1.81%) |
| ss | −40 | 0.85 | + | 211.4 mV | 212.1 mV | pass | agree within ±10% (+0.29%) |
| ss | −40 | 0.85 | - | 161.6 mV | 162.1 mV | pass | agree within ±10% (+0.29%) |
| ss | −40 | 1.00 | + | 190.2 mV | 191.3 mV | pass | agree within ±10% (+0.57%) |
| ss | −40 | 1.00 | - | 80.74 mV | 81.8 mV | pass | agree within ±10% (+1.32%) |
| ss | 27 | 0.70 | + | 44.73 mV | 45.16 mV | pass | agree within ±10% (+0.95%) |
| ss | 27 | 0.70 | - | 36.78 mV | 37.18 mV | pass | agree within ±10% (+1.11%) |
| ss | 27 | 0.85 | + | 118.3 mV | 118.8 mV | pass | agree within ±10% (+0.42%) |
| ss | 27 | 0.85 | - | 83.78 mV | 84.09 mV | pass | agree within ±10% (+0.37%) |
| ss | 27 | 1.00 | + | 108.9 mV | 109.5 mV | pass | agree within ±10% (+0.56%) |
| ss | 27 | 1.00 | - | 40.87 mV | 41.16 mV | pass | agree within ±10% (+0.71%) |
| ss | 85 | 0.70 | + | 40.31 mV | 40.71 mV | pass | agree within ±10% (+0.99%) |
| ss | 85 | 0.70 | - | 32.65 mV | 33.03 mV | pass | agree within ±10% (+1.14%) |
| ss | 85 | 0.85 | + | 74.99 mV | 75.44 mV | pass | agree within ±10% (+0.60%) |
| ss | 85 | 0.85 | - | 51.09 mV | 51.35 mV | pass | agree within ±10% (+0.52%) |
| ss | 85 | 1.00 | + | 69.07 mV | 69.55 mV | pass | agree within ±10% (+0.68%) |
| ss | 85 | 1.00 | - | 24.88 mV | 25.04 mV | pass | agree within ±10% (+0.65%) |
| tt | −40 | 0.70 | + | 88.16 mV | 88.05 mV | pass | agree within ±10% (-0.13%) |
| tt | −40 | 0.70 | - | 79.53 mV | 79.41 mV | pass | agree within ±10% (-0.16%) |
| tt | −40 | 0.85 | + | 276.2 mV | 276.1 mV | pass | agree within ±10% (-0.03%) |
| tt | −40 | 0.85 | - | 208.5 mV | 208.6 mV | pass | agree within ±10% (+0.04%) |
| tt | −40 | 1.00 | + | 254.2 mV | 255.6 mV | pass | agree within ±10% (+0.57%) |
| tt | −40 | 1.00 | - | 113.1 mV | 115.3 mV | pass | agree within ±10% (+1.90%) |
| tt | 27 | 0.70 | + | 74.78 mV | 74.85 mV | pass | agree within ±10% (+0.09%) |
| tt | 27 | 0.70 | - | 66.13 mV | 66.17 mV | pass | agree within ±10% (+0.06%) |
| tt | 27 | 0.85 | + | 150.2 mV | 150.4 mV | pass | agree within ±10% (+0.08%) |
| tt | 27 | 0.85 | - | 104.9 mV | 105 mV | pass | agree within ±10% (+0.08%) |
| tt | 27 | 1.00 | + | 142 mV | 142.7 mV | pass | agree within ±10% (+0.48%) |
| tt | 27 | 1.00 | - | 55.31 mV | 55.93 mV | pass | agree within ±10% (+1.14%) |
| tt | 85 | 0.70 | + | 57.23 mV | 57.42 mV | pass | agree within ±10% (+0.33%) |
| tt | 85 | 0.70 | - | 49.84 mV | 50 mV | pass | agree within ±10% (+0.31%) |
| tt | 85 | 0.85 | + | 93.68 mV | 94.09 mV | pass | agree within ±10% (+0.44%) |
| tt | 85 | 0.85 | - | 63.75 mV | 63.96 mV | pass | agree within ±10% (+0.34%) |
| tt | 85 | 1.00 | + | 88.32 mV | 88.92 mV | pass | agree within ±10% (+0.68%) |
| tt | 85 | 1.00 | - | 33.36 mV | 33.6 mV | pass | agree within ±10% (+0.71%) |

kickback independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 8.109 mV | 8.153 mV | pass | agree within ±5% (+0.54%) |
| ff | −40 | 0.70 | - | 8.108 mV | 8.152 mV | pass | agree within ±5% (+0.54%) |
| ff | −40 | 0.85 | + | 10.85 mV | 10.88 mV | pass | agree within ±5% (+0.23%) |
| ff | −40 | 0.85 | - | 10.85 mV | 10.88 mV | pass | agree within ±5% (+0.22%) |
| ff | −40 | 1.00 | + | 13.72 mV | 13.74 mV | pass | agree within ±5% (+0.18%) |
| ff | −40 | 1.00 | - | 13.72 mV | 13.75 mV | pass | agree within ±5% (+0.17%) |
| ff | 27 | 0.70 | + | 8.992 mV | 9.034 mV | pass | agree within ±5% (+0.46%) |
| ff | 27 | 0.70 | - | 8.991 mV | 9.032 mV | pass | agree within ±5% (+0.46%) |
| ff | 27 | 0.85 | + | 11.71 mV | 11.73 mV | pass | agree within ±5% (+0.23%) |
| ff | 27 | 0.85 | - | 11.71 mV | 11.73 mV | pass | agree within ±5% (+0.23%) |
| ff | 27 | 1.00 | + | 14.55 mV | 14.58 mV | pass | agree within ±5% (+0.18%) |
| ff | 27 | 1.00 | - | 14.55 mV | 14.58 mV | pass | agree within ±5% (+0.18%) |
| ff | 85 | 0.70 | + | 9.71 mV | 9.747 mV | pass | agree within ±5% (+0.38%) |
| ff | 85 | 0.70 | - | 9.708 mV | 9.745 mV | pass | agree within ±5% (+0.38%) |
| ff | 85 | 0.85 | + | 12.38 mV | 12.42 mV | pass | agree within ±5% (+0.27%) |
| ff | 85 | 0.85 | - | 12.38 mV | 12.42 mV | pass | agree within ±5% (+0.26%) |
| ff | 85 | 1.00 | + | 15.21 mV | 15.24 mV | pass | agree within ±5% (+0.17%) |
| ff | 85 | 1.00 | - | 15.21 mV | 15.24 mV | pass | agree within ±5% (+0.17%) |
| ss | −40 | 0.70 | + | 6.954 mV | 7.006 mV | pass | agree within ±5% (+0.74%) |
| ss | −40 | 0.70 | - | 6.953 mV | 7.004 mV | pass | agree within ±5% (+0.74%) |
| ss | −40 | 0.85 | + | 9.618 mV | 9.647 mV | pass | agree within ±5% (+0.29%) |
| ss | −40 | 0.85 | - | 9.62 mV | 9.648 mV | pass | agree within ±5% (+0.29%) |
| ss | −40 | 1.00 | + | 12.44 mV | 12.47 mV | pass | agree within ±5% (+0.23%) |
| ss | −40 | 1.00 | - | 12.45 mV | 12.47 mV | pass | agree within ±5% (+0.23%) |
| ss | 27 | 0.70 | + | 7.864 mV | 7.912 mV | pass | agree within ±5% (+0.60%) |
| ss | 27 | 0.70 | - | 7.863 mV | 7.91 mV | pass | agree within ±5% (+0.60%) |
| ss | 27 | 0.85 | + | 10.51 mV | 10.53 mV | pass | agree within ±5% (+0.27%) |
| ss | 27 | 0.85 | - | 10.51 mV | 10.53 mV | pass | agree within ±5% (+0.27%) |
| ss | 27 | 1.00 | + | 13.3 mV | 13.33 mV | pass | agree within ±5% (+0.22%) |
| ss | 27 | 1.00 | - | 13.31 mV | 13.34 mV | pass | agree within ±5% (+0.22%) |
| ss | 85 | 0.70 | + | 8.642 mV | 8.672 mV | pass | agree within ±5% (+0.34%) |
| ss | 85 | 0.70 | - | 8.643 mV | 8.673 mV | pass | agree within ±5% (+0.34%) |
| ss | 85 | 0.85 | + | 11.26 mV | 11.29 mV | pass | agree within ±5% (+0.26%) |
| ss | 85 | 0.85 | - | 11.26 mV | 11.28 mV | pass | agree within ±5% (+0.25%) |
| ss | 85 | 1.00 | + | 14.03 mV | 14.06 mV | pass | agree within ±5% (+0.21%) |
| ss | 85 | 1.00 | - | 14.03 mV | 14.06 mV | pass | agree within ±5% (+0.21%) |
| tt | −40 | 0.70 | + | 7.528 mV | 7.577 mV | pass | agree within ±5% (+0.66%) |
| tt | −40 | 0.70 | - | 7.526 mV | 7.575 mV | pass | agree within ±5% (+0.65%) |
| tt | −40 | 0.85 | + | 10.23 mV | 10.26 mV | pass | agree within ±5% (+0.27%) |
| tt | −40 | 0.85 | - | 10.23 mV | 10.26 mV | pass | agree within ±5% (+0.27%) |
| tt | −40 | 1.00 | + | 13.08 mV | 13.11 mV | pass | agree within ±5% (+0.21%) |
| tt | −40 | 1.00 | - | 13.08 mV | 13.11 mV | pass | agree within ±5% (+0.21%) |
| tt | 27 | 0.70 | + | 8.427 mV | 8.473 mV | pass | agree within ±5% (+0.55%) |
| tt | 27 | 0.70 | - | 8.425 mV | 8.471 mV | pass | agree within ±5% (+0.55%) |
| tt | 27 | 0.85 | + | 11.11 mV | 11.14 mV | pass | agree within ±5% (+0.25%) |
| tt | 27 | 0.85 | - | 11.11 mV | 11.14 mV | pass | agree within ±5% (+0.24%) |
| tt | 27 | 1.00 | + | 13.93 mV | 13.96 mV | pass | agree within ±5% (+0.20%) |
| tt | 27 | 1.00 | - | 13.93 mV | 13.96 mV | pass | agree within ±5% (+0.20%) |
| tt | 85 | 0.70 | + | 9.188 mV | 9.218 mV | pass | agree within ±5% (+0.33%) |
| tt | 85 | 0.70 | - | 9.188 mV | 9.216 mV | pass | agree within ±5% (+0.31%) |
| tt | 85 | 0.85 | + | 11.84 mV | 11.87 mV | pass | agree within ±5% (+0.23%) |
| tt | 85 | 0.85 | - | 11.84 mV | 11.87 mV | pass | agree within ±5% (+0.22%) |
| tt | 85 | 1.00 | + | 14.64 mV | 14.67 mV | pass | agree within ±5% (+0.19%) |
| tt | 85 | 1.00 | - | 14.64 mV | 14.67 mV | pass | agree within ±5% (+0.19%) |

dv_tdr independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ss | −40 | 0.70 | + | 0.03356 | 0.03411 | pass | agree within ±10% (+1.66%) |
| ss | −40 | 0.70 | + | 0.03626 | 0.03678 | pass | agree within ±10% (+1.42%) |
| ss | −40 | 0.70 | + | 0.02064 | 0.01938 | pass | agree within ±10% (-6.12%) |
| ss | −40 | 0.70 | + | 0.001033 | 0.001219 | pass | agree within the floor of 0.5 mV (+18.02%) |
| ss | −40 | 0.70 | + | 0.03413 | 0.03503 | pass | agree within ±10% (+2.62%) |
| ss | −40 | 0.70 | - | 0.02564 | 0.02618 | pass | agree within ±10% (+2.10%) |
| ss | −40 | 0.70 | - | 0.0284 | 0.02892 | pass | agree within ±10% (+1.81%) |
| ss | −40 | 0.70 | - | 0.01303 | 0.01177 | pass | agree within ±10% (-9.68%) |
| ss | −40 | 0.70 | - | −0.0047 | −0.004474 | pass | agree within ±10% (+4.81%) |
| ss | −40 | 0.70 | - | 0.02622 | 0.0271 | pass | agree within ±10% (+3.35%) |
| tt | 27 | 0.85 | + | 0.157 | 0.1585 | pass | agree within ±10% (+0.93%) |
| tt | 27 | 0.85 | + | 0.1502 | 0.1504 | pass | agree within ±10% (+0.08%) |
| tt | 27 | 0.85 | + | 0.1252 | 0.1247 | pass | agree within ±10% (-0.40%) |
| tt | 27 | 0.85 | + | 0.06641 | 0.06498 | pass | agree within ±10% (-2.14%) |
| tt | 27 | 0.85 | + | 0.1563 | 0.1575 | pass | agree within ±10% (+0.78%) |
| tt | 27 | 0.85 | - | 0.1101 | 0.1111 | pass | agree within ±10% (+0.88%) |
| tt | 27 | 0.85 | - | 0.1049 | 0.105 | pass | agree within ±10% (+0.08%) |
| tt | 27 | 0.85 | - | 0.09464 | 0.09453 | pass | agree within ±10% (-0.11%) |
| tt | 27 | 0.85 | - | 0.05852 | 0.05721 | pass | agree within ±10% (-2.25%) |
| tt | 27 | 0.85 | - | 0.1093 | 0.1101 | pass | agree within ±10% (+0.74%) |

delay_od independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ss | −40 | 0.70 | + | 2.269e−09 | 2.268e−09 | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.70 | + | 1.941e−09 | 1.94e−09 | pass | agree within ±5% (-0.05%) |
| ss | −40 | 0.70 | + | 1.756e−09 | 1.755e−09 | pass | agree within ±5% (-0.05%) |
| ss | −40 | 0.70 | + | 1.366e−09 | 1.365e−09 | pass | agree within ±5% (-0.07%) |
| ss | −40 | 0.70 | + | 1.148e−09 | 1.147e−09 | pass | agree within ±5% (-0.09%) |
| ss | −40 | 0.70 | + | 8.304e−10 | 8.296e−10 | pass | agree within ±5% (-0.10%) |
| ss | −40 | 0.70 | - | 1 | - | pass | both benches: no decision (the expected output did not rise) |
| ss | −40 | 0.70 | - | 2.233e−09 | 2.233e−09 | pass | agree within ±5% (-0.00%) |
| ss | −40 | 0.70 | - | 1.883e−09 | 1.882e−09 | pass | agree within ±5% (-0.02%) |
| ss | −40 | 0.70 | - | 1.384e−09 | 1.383e−09 | pass | agree within ±5% (-0.06%) |
| ss | −40 | 0.70 | - | 1.153e−09 | 1.152e−09 | pass | agree within ±5% (-0.09%) |
| ss | −40 | 0.70 | - | 8.34e−10 | 8.331e−10 | pass | agree within ±5% (-0.10%) |
| tt | 27 | 0.85 | + | 1.055e−09 | 1.055e−09 | pass | agree within ±5% (-0.03%) |
| tt | 27 | 0.85 | + | 1.006e−09 | 1.006e−09 | pass | agree within ±5% (-0.03%) |
| tt | 27 | 0.85 | + | 9.618e−10 | 9.615e−10 | pass | agree within ±5% (-0.02%) |
| tt | 27 | 0.85 | + | 8.044e−10 | 8.043e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | + | 6.478e−10 | 6.477e−10 | pass | agree within ±5% (-0.02%) |
| tt | 27 | 0.85 | + | 5.218e−10 | 5.215e−10 | pass | agree within ±5% (-0.06%) |
| tt | 27 | 0.85 | - | 1 | - | pass | both benches: no decision (the expected output did not rise) |
| tt | 27 | 0.85 | - | 1 | - | pass | both benches: no decision (the expected output did not rise) |
| tt | 27 | 0.85 | - | 1.403e−09 | 1.404e−09 | pass | agree within ±5% (+0.04%) |
| tt | 27 | 0.85 | - | 8.553e−10 | 8.552e−10 | pass | agree within ±5% (-0.01%) |
| tt | 27 | 0.85 | - | 6.599e−10 | 6.598e−10 | pass | agree within ±5% (-0.02%) |
| tt | 27 | 0.85 | - | 5.256e−10 | 5.253e−10 | pass | agree within ±5% (-0.06%) |

energy independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | + | 100.1 fJ | 100.4 fJ | pass | agree within ±5% (+0.26%) |
| ff | −40 | 0.70 | - | 100.8 fJ | 101 fJ | pass | agree within ±5% (+0.26%) |
| ff | −40 | 0.85 | + | 111.9 fJ | 112.4 fJ | pass | agree within ±5% (+0.45%) |
| ff | −40 | 0.85 | - | 113.4 fJ | 113.9 fJ | pass | agree within ±5% (+0.44%) |
| ff | −40 | 1.00 | + | 123.9 fJ | 124.6 fJ | pass | agree within ±5% (+0.58%) |
| ff | −40 | 1.00 | - | 127.5 fJ | 128.2 fJ | pass | agree within ±5% (+0.54%) |
| ff | 27 | 0.70 | + | 117 fJ | 117.2 fJ | pass | agree within ±5% (+0.20%) |
| ff | 27 | 0.70 | - | 118.1 fJ | 118.3 fJ | pass | agree within ±5% (+0.18%) |
| ff | 27 | 0.85 | + | 129 fJ | 129.3 fJ | pass | agree within ±5% (+0.29%) |
| ff | 27 | 0.85 | - | 131.8 fJ | 132.2 fJ | pass | agree within ±5% (+0.27%) |
| ff | 27 | 1.00 | + | 141.2 fJ | 141.8 fJ | pass | agree within ±5% (+0.36%) |
| ff | 27 | 1.00 | - | 148 fJ | 148.4 fJ | pass | agree within ±5% (+0.29%) |
| ff | 85 | 0.70 | + | 158 fJ | 158.2 fJ | pass | agree within ±5% (+0.12%) |
| ff | 85 | 0.70 | - | 159.5 fJ | 159.6 fJ | pass | agree within ±5% (+0.11%) |
| ff | 85 | 0.85 | + | 170.5 fJ | 170.8 fJ | pass | agree within ±5% (+0.16%) |
| ff | 85 | 0.85 | - | 174.4 fJ | 174.7 fJ | pass | agree within ±5% (+0.16%) |
| ff | 85 | 1.00 | + | 183.2 fJ | 183.6 fJ | pass | agree within ±5% (+0.21%) |
| ff | 85 | 1.00 | - | 192.4 fJ | 192.8 fJ | pass | agree within ±5% (+0.19%) |
| ss | −40 | 0.70 | + | 92.77 fJ | 92.89 fJ | pass | agree within ±5% (+0.13%) |
| ss | −40 | 0.70 | - | 93.24 fJ | 93.38 fJ | pass | agree within ±5% (+0.14%) |
| ss | −40 | 0.85 | + | 102.8 fJ | 103.1 fJ | pass | agree within ±5% (+0.24%) |
| ss | −40 | 0.85 | - | 103.6 fJ | 103.9 fJ | pass | agree within ±5% (+0.26%) |
| ss | −40 | 1.00 | + | 113.2 fJ | 113.6 fJ | pass | agree within ±5% (+0.36%) |
| ss | −40 | 1.00 | - | 114.8 fJ | 115.2 fJ | pass | agree within ±5% (+0.36%) |
| ss | 27 | 0.70 | + | 100.6 fJ | 100.7 fJ | pass | agree within ±5% (+0.12%) |
| ss | 27 | 0.70 | - | 101.2 fJ | 101.3 fJ | pass | agree within ±5% (+0.13%) |
| ss | 27 | 0.85 | + | 110.7 fJ | 110.9 fJ | pass | agree within ±5% (+0.17%) |
| ss | 27 | 0.85 | - | 112 fJ | 112.2 fJ | pass | agree within ±5% (+0.17%) |
| ss | 27 | 1.00 | + | 121.2 fJ | 121.5 fJ | pass | agree within ±5% (+0.23%) |
| ss | 27 | 1.00 | - | 124.6 fJ | 124.9 fJ | pass | agree within ±5% (+0.23%) |
| ss | 85 | 0.70 | + | 109.4 fJ | 109.5 fJ | pass | agree within ±5% (+0.13%) |
| ss | 85 | 0.70 | - | 110.3 fJ | 110.4 fJ | pass | agree within ±5% (+0.14%) |
| ss | 85 | 0.85 | + | 120 fJ | 120.2 fJ | pass | agree within ±5% (+0.14%) |
| ss | 85 | 0.85 | - | 122.2 fJ | 122.3 fJ | pass | agree within ±5% (+0.14%) |
| ss | 85 | 1.00 | + | 131.1 fJ | 131.3 fJ | pass | agree within ±5% (+0.18%) |
| ss | 85 | 1.00 | - | 136.6 fJ | 136.9 fJ | pass | agree within ±5% (+0.18%) |
| tt | −40 | 0.70 | + | 95.68 fJ | 95.89 fJ | pass | agree within ±5% (+0.22%) |
| tt | −40 | 0.70 | - | 96.23 fJ | 96.43 fJ | pass | agree within ±5% (+0.21%) |
| tt | −40 | 0.85 | + | 106.4 fJ | 106.8 fJ | pass | agree within ±5% (+0.41%) |
| tt | −40 | 0.85 | - | 107.4 fJ | 107.8 fJ | pass | agree within ±5% (+0.39%) |
| tt | −40 | 1.00 | + | 117.4 fJ | 118 fJ | pass | agree within ±5% (+0.55%) |
| tt | −40 | 1.00 | - | 119.7 fJ | 120.3 fJ | pass | agree within ±5% (+0.49%) |
| tt | 27 | 0.70 | + | 105.4 fJ | 105.6 fJ | pass | agree within ±5% (+0.16%) |
| tt | 27 | 0.70 | - | 106.2 fJ | 106.4 fJ | pass | agree within ±5% (+0.16%) |
| tt | 27 | 0.85 | + | 116.4 fJ | 116.7 fJ | pass | agree within ±5% (+0.25%) |
| tt | 27 | 0.85 | - | 118.4 fJ | 118.7 fJ | pass | agree within ±5% (+0.24%) |
| tt | 27 | 1.00 | + | 127.7 fJ | 128.1 fJ | pass | agree within ±5% (+0.33%) |
| tt | 27 | 1.00 | - | 132.8 fJ | 133.1 fJ | pass | agree within ±5% (+0.29%) |
| tt | 85 | 0.70 | + | 121 fJ | 121.2 fJ | pass | agree within ±5% (+0.13%) |
| tt | 85 | 0.70 | - | 122.2 fJ | 122.4 fJ | pass | agree within ±5% (+0.14%) |
| tt | 85 | 0.85 | + | 132.5 fJ | 132.8 fJ | pass | agree within ±5% (+0.16%) |
| tt | 85 | 0.85 | - | 135.6 fJ | 135.8 fJ | pass | agree within ±5% (+0.17%) |
| tt | 85 | 1.00 | + | 144.4 fJ | 144.7 fJ | pass | agree within ±5% (+0.19%) |
| tt | 85 | 1.00 | - | 151.9 fJ | 152.1 fJ | pass | agree within ±5% (+0.19%) |

## Curves

### Delay versus overdrive, typical (tt, 27 °C, vcm 0.85 V) (overdrive_typ)

Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against |vid|; curve without limits. Conditions: tt, 27 °C, vcm 0.85 V; the others at their defaults above. Lines: the sign of vid; x axis logarithmic.

![Delay versus overdrive, typical (tt, 27 °C, vcm 0.85 V)](overdrive_typ.png)

schematic:

| \|vid\| mV | delay_od vid+ (ns) | delay_od vid− (ns) | sign_od vid+ | sign_od vid− | dv_od vid+ (mV) | dv_od vid− (mV) |
|---|---|---|---|---|---|---|
| 0.1 | 1.123 | 1.123 | 1 | 1 | 5.975 | 5.975 |
| 0.5 | 0.9308 | 0.9308 | 1 | 1 | 29.87 | 29.87 |
| 1 | 0.8502 | 0.8502 | 1 | 1 | 59.68 | 59.68 |
| 5 | 0.6725 | 0.6725 | 1 | 1 | 290 | 290 |
| 20 | 0.5382 | 0.5382 | 1 | 1 | 815.9 | 815.9 |
| 100 | 0.4378 | 0.4378 | 1 | 1 | 1071 | 1071 |

extracted:

| \|vid\| mV | delay_od vid+ (ns) | delay_od vid− (ns) | sign_od vid+ | sign_od vid− | dv_od vid+ (mV) | dv_od vid− (mV) |
|---|---|---|---|---|---|---|
| 0.1 | 1.055 | no decision | 1 | 0 | 25.68 | −20.54 |
| 0.5 | 1.006 | no decision | 1 | 0 | 35.96 | −10.25 |
| 1 | 0.9618 | 1.403 | 1 | 1 | 48.79 | 2.612 |
| 5 | 0.8044 | 0.8553 | 1 | 1 | 150.2 | 104.9 |
| 20 | 0.6478 | 0.6599 | 1 | 1 | 480.6 | 445.1 |
| 100 | 0.5218 | 0.5256 | 1 | 1 | 918.2 | 911.7 |

Not plotted:

- extracted: delay_od at vid 0.1 mV, vid−: no decision
- extracted: delay_od at vid 0.5 mV, vid−: no decision

### Delay versus overdrive, slowest (ss, -40 °C, vcm 0.70 V) (overdrive_slow)

Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against |vid|; curve without limits. Conditions: ss, −40 °C, vcm 0.7 V; the others at their defaults above. Lines: the sign of vid; x axis logarithmic.

![Delay versus overdrive, slowest (ss, -40 °C, vcm 0.70 V)](overdrive_slow.png)

schematic:

| \|vid\| mV | delay_od vid+ (ns) | delay_od vid− (ns) | sign_od vid+ | sign_od vid− | dv_od vid+ (mV) | dv_od vid− (mV) |
|---|---|---|---|---|---|---|
| 0.1 | 1.968 | 1.968 | 1 | 1 | 1.996 | 1.996 |
| 0.5 | 1.516 | 1.516 | 1 | 1 | 9.979 | 9.979 |
| 1 | 1.345 | 1.345 | 1 | 1 | 19.96 | 19.96 |
| 5 | 1.037 | 1.037 | 1 | 1 | 99.36 | 99.36 |
| 20 | 0.8764 | 0.8764 | 1 | 1 | 367.9 | 367.9 |
| 100 | 0.6497 | 0.6497 | 1 | 1 | 807.9 | 807.9 |

extracted:

| \|vid\| mV | delay_od vid+ (ns) | delay_od vid− (ns) | sign_od vid+ | sign_od vid− | dv_od vid+ (mV) | dv_od vid− (mV) |
|---|---|---|---|---|---|---|
| 0.1 | 2.269 | no decision | 1 | 0 | 4.576 | −3.266 |
| 0.5 | 1.941 | 2.233 | 1 | 1 | 7.196 | −0.645 |
| 1 | 1.756 | 1.883 | 1 | 1 | 10.47 | 2.627 |
| 5 | 1.366 | 1.384 | 1 | 1 | 36.26 | 28.4 |
| 20 | 1.148 | 1.153 | 1 | 1 | 111.7 | 103.7 |
| 100 | 0.8304 | 0.834 | 1 | 1 | 450.5 | 442.6 |

Not plotted:

- extracted: delay_od at vid 0.1 mV, vid−: no decision

### Delay versus supply, typical (tt, 27 °C, vcm 0.85 V) (supply_typ)

Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against vdd and vlat, each at -10 %, nominal and +10 % (the buffers' Vdrv follows vlat), vid 5 mV; curve without limits. Conditions: tt, 27 °C, vcm 0.85 V, |vid| 5 mV (both signs); the others at their defaults above. Lines: vlat and the sign of vid.

![Delay versus supply, typical (tt, 27 °C, vcm 0.85 V)](supply_typ.png)

schematic:

| vdd V | vlat V | delay_sup vid+ (ns) | delay_sup vid− (ns) | sign_sup vid+ | sign_sup vid− | dv_sup vid+ (mV) | dv_sup vid− (mV) |
|---|---|---|---|---|---|---|---|
| 1.08 | 1.08 | 0.8282 | 0.8282 | 1 | 1 | 148 | 148 |
| 1.08 | 1.2 | 0.7086 | 0.7086 | 1 | 1 | 338.1 | 338.1 |
| 1.08 | 1.32 | 0.6455 | 0.6455 | 1 | 1 | 654 | 654 |
| 1.2 | 1.08 | 0.7722 | 0.7722 | 1 | 1 | 127.8 | 127.8 |
| 1.2 | 1.2 | 0.6725 | 0.6725 | 1 | 1 | 290 | 290 |
| 1.2 | 1.32 | 0.6133 | 0.6133 | 1 | 1 | 584.1 | 584.1 |
| 1.32 | 1.08 | 0.6958 | 0.6958 | 1 | 1 | 113.3 | 113.3 |
| 1.32 | 1.2 | 0.6329 | 0.6329 | 1 | 1 | 248.8 | 248.8 |
| 1.32 | 1.32 | 0.5865 | 0.5865 | 1 | 1 | 498.3 | 498.3 |

extracted:

| vdd V | vlat V | delay_sup vid+ (ns) | delay_sup vid− (ns) | sign_sup vid+ | sign_sup vid− | dv_sup vid+ (mV) | dv_sup vid− (mV) |
|---|---|---|---|---|---|---|---|
| 1.08 | 1.08 | 0.9937 | 1.092 | 1 | 1 | 90.65 | 54.44 |
| 1.08 | 1.2 | 0.8544 | 0.9069 | 1 | 1 | 165.3 | 115.6 |
| 1.08 | 1.32 | 0.7765 | 0.8089 | 1 | 1 | 275.1 | 210.6 |
| 1.2 | 1.08 | 0.9109 | 0.9921 | 1 | 1 | 82.69 | 49.71 |
| 1.2 | 1.2 | 0.8044 | 0.8553 | 1 | 1 | 150.2 | 104.9 |
| 1.2 | 1.32 | 0.7353 | 0.7679 | 1 | 1 | 251.5 | 191.7 |
| 1.32 | 1.08 | 0.8099 | 0.8635 | 1 | 1 | 75.14 | 45.44 |
| 1.32 | 1.2 | 0.7475 | 0.7907 | 1 | 1 | 134.9 | 94.3 |
| 1.32 | 1.32 | 0.6982 | 0.7296 | 1 | 1 | 223.5 | 170 |

### Delay versus supply, slowest (ss, -40 °C, vcm 0.70 V) (supply_slow)

Decision delay, sign and latch difference (500 ps after the clk pin's 50 % crossing) against vdd and vlat, each at -10 %, nominal and +10 % (the buffers' Vdrv follows vlat), vid 5 mV; curve without limits. Conditions: ss, −40 °C, vcm 0.7 V, |vid| 5 mV (both signs); the others at their defaults above. Lines: vlat and the sign of vid.

![Delay versus supply, slowest (ss, -40 °C, vcm 0.70 V)](supply_slow.png)

schematic:

| vdd V | vlat V | delay_sup vid+ (ns) | delay_sup vid− (ns) | sign_sup vid+ | sign_sup vid− | dv_sup vid+ (mV) | dv_sup vid− (mV) |
|---|---|---|---|---|---|---|---|
| 1.08 | 1.08 | 1.179 | 1.179 | 1 | 1 | 79.64 | 79.64 |
| 1.08 | 1.2 | 1.114 | 1.114 | 1 | 1 | 98.09 | 98.09 |
| 1.08 | 1.32 | 1.119 | 1.119 | 1 | 1 | 102.9 | 102.9 |
| 1.2 | 1.08 | 1.098 | 1.098 | 1 | 1 | 80.36 | 80.36 |
| 1.2 | 1.2 | 1.037 | 1.037 | 1 | 1 | 99.36 | 99.36 |
| 1.2 | 1.32 | 1.037 | 1.037 | 1 | 1 | 104.5 | 104.5 |
| 1.32 | 1.08 | 1.025 | 1.025 | 1 | 1 | 80.29 | 80.29 |
| 1.32 | 1.2 | 0.9781 | 0.9781 | 1 | 1 | 99.94 | 99.94 |
| 1.32 | 1.32 | 0.9746 | 0.9746 | 1 | 1 | 105.7 | 105.7 |

extracted:

| vdd V | vlat V | delay_sup vid+ (ns) | delay_sup vid− (ns) | sign_sup vid+ | sign_sup vid− | dv_sup vid+ (mV) | dv_sup vid− (mV) |
|---|---|---|---|---|---|---|---|
| 1.08 | 1.08 | 1.558 | 1.592 | 1 | 1 | 15.94 | 8.555 |
| 1.08 | 1.2 | 1.462 | 1.48 | 1 | 1 | 35.96 | 28.18 |
| 1.08 | 1.32 | 1.462 | 1.473 | 1 | 1 | 48.01 | 39.91 |
| 1.2 | 1.08 | 1.447 | 1.479 | 1 | 1 | 16.04 | 8.605 |
| 1.2 | 1.2 | 1.366 | 1.384 | 1 | 1 | 36.26 | 28.4 |
| 1.2 | 1.32 | 1.362 | 1.373 | 1 | 1 | 48.54 | 40.32 |
| 1.32 | 1.08 | 1.335 | 1.361 | 1 | 1 | 16.12 | 8.641 |
| 1.32 | 1.2 | 1.286 | 1.303 | 1 | 1 | 36.51 | 28.58 |
| 1.32 | 1.32 | 1.283 | 1.294 | 1 | 1 | 48.97 | 40.66 |

### Output difference versus reset delay, typical (tt, 27 °C, vcm 0.85 V) (tdr_typ)

Latch difference 500 ps after the clk pin's 50 % crossing, decision delay and sign against t_dR (rstn's delay after clk), vid 5 mV; curve without limits. What delayed reset buys this design, from these curves as `make test` measured them on 2026-12-17 (commit 2cb85d2 plus the issue-6 changes): nothing measurable from 0 to 100 ps (schematic, tt, 27 °C: delay 0.665 to 0.673 ns; ss, -40 °C, vcm 0.70 V: 1.044 to 1.037 ns, the latch difference at 500 ps 97 to 99 mV), and a cost beyond (400 ps: delay +26 % at tt, +22 % at ss, and the latch difference at 500 ps down to 89 mV at tt and -8 mV at ss; the extracted netlist alike). Here rstn also drives the precharge of the input pair's drains (sn, sp), so a later rstn holds them high while the tail already conducts and integration starts only when rstn rises. The datasheet's 100 ps sits at the end of the flat part. Offset and noise against t_dR are not measured yet. Conditions: tt, 27 °C, vcm 0.85 V, |vid| 5 mV (both signs); the others at their defaults above. Lines: the sign of vid.

![Output difference versus reset delay, typical (tt, 27 °C, vcm 0.85 V)](tdr_typ.png)

schematic:

| t_dR ps | delay_tdr vid+ (ns) | delay_tdr vid− (ns) | sign_tdr vid+ | sign_tdr vid− | dv_tdr vid+ (mV) | dv_tdr vid− (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.6647 | 0.6647 | 1 | 1 | 310.7 | 310.7 |
| 50 | 0.6655 | 0.6655 | 1 | 1 | 307.5 | 307.5 |
| 100 | 0.6725 | 0.6725 | 1 | 1 | 290 | 290 |
| 200 | 0.6983 | 0.6983 | 1 | 1 | 249.9 | 249.9 |
| 400 | 0.839 | 0.839 | 1 | 1 | 88.97 | 88.97 |

extracted:

| t_dR ps | delay_tdr vid+ (ns) | delay_tdr vid− (ns) | sign_tdr vid+ | sign_tdr vid− | dv_tdr vid+ (mV) | dv_tdr vid− (mV) |
|---|---|---|---|---|---|---|
| 0 | 0.7982 | 0.8485 | 1 | 1 | 157 | 110.1 |
| 50 | 0.7986 | 0.8494 | 1 | 1 | 156.3 | 109.3 |
| 100 | 0.8044 | 0.8553 | 1 | 1 | 150.2 | 104.9 |
| 200 | 0.8371 | 0.8765 | 1 | 1 | 125.2 | 94.64 |
| 400 | 0.9464 | 0.9643 | 1 | 1 | 66.41 | 58.52 |

### Output difference versus reset delay, slowest (ss, -40 °C, vcm 0.70 V) (tdr_slow)

Latch difference 500 ps after the clk pin's 50 % crossing, decision delay and sign against t_dR (rstn's delay after clk), vid 5 mV; curve without limits. What delayed reset buys is stated under tdr_typ. Conditions: ss, −40 °C, vcm 0.7 V, |vid| 5 mV (both signs); the others at their defaults above. Lines: the sign of vid.

![Output difference versus reset delay, slowest (ss, -40 °C, vcm 0.70 V)](tdr_slow.png)

schematic:

| t_dR ps | delay_tdr vid+ (ns) | delay_tdr vid− (ns) | sign_tdr vid+ | sign_tdr vid− | dv_tdr vid+ (mV) | dv_tdr vid− (mV) |
|---|---|---|---|---|---|---|
| 0 | 1.044 | 1.044 | 1 | 1 | 97.23 | 97.23 |
| 50 | 1.041 | 1.041 | 1 | 1 | 98.48 | 98.48 |
| 100 | 1.037 | 1.037 | 1 | 1 | 99.36 | 99.36 |
| 200 | 1.09 | 1.09 | 1 | 1 | 73.63 | 73.63 |
| 400 | 1.273 | 1.273 | 1 | 1 | −7.777 | −7.777 |

extracted:

| t_dR ps | delay_tdr vid+ (ns) | delay_tdr vid− (ns) | sign_tdr vid+ | sign_tdr vid− | dv_tdr vid+ (mV) | dv_tdr vid− (mV) |
|---|---|---|---|---|---|---|
| 0 | 1.371 | 1.388 | 1 | 1 | 33.56 | 25.64 |
| 50 | 1.37 | 1.387 | 1 | 1 | 34.13 | 26.22 |
| 100 | 1.366 | 1.384 | 1 | 1 | 36.26 | 28.4 |
| 200 | 1.408 | 1.426 | 1 | 1 | 20.64 | 13.03 |
| 400 | 1.576 | 1.593 | 1 | 1 | 1.033 | −4.7 |

Run: `python -m ufcimlatch characterise --kit sky130A --out build/characterise/sky130A --doc comparator/doc` at commit 5e605df; kit sky130A; bench path per view: schematic cace, extracted runner; specification /work/shared/spec/specification.md.
