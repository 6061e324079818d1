# comparator datasheet (sky130A)

StrongARM-type clocked latch comparator, low-voltage (1.2 V), SKY130 lvt devices

Run: `python -m ufcimlatch characterise --kit sky130A --out /tmp/lead/ch/characterise/sky130A --doc comparator/doc` at commit 232bcc2; kit sky130A; bench path per view: schematic cace+runner, extracted runner; specification /work/shared/spec/specification.md.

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
| samples | Samples | 40 | - |  | Monte Carlo samples per condition of a Monte Carlo bench (one ngspice process draws them in turn) |
| corner | Corner | tt | - |  | Process corner (section of libs.tech/combined/sky130.lib.spice) |
| temperature | Temperature | 27 | - | °C | Ambient temperature |

Input common-mode range: 0.7 V to 1.0 V, typical 0.85 V. Input common-mode range, the inputs' mean (inp + inn)/2, at vdd = vlat = 1.2 V. The NMOS input pair and its tail switch need vcm well above the pair's threshold: at ss, -40 °C (5 mV, 10 fF, t_dR 100 ps) the decision delay rises steeply below 0.70 V (schematic 1.03 ns at 0.70 V, 3.36 ns at 0.60 V; extracted 1.36 ns at 0.70 V, 4.75 ns at 0.60 V) and is flat from 0.8 to 1.1 V (schematic 0.73 to 0.84 ns). The top end stays 0.2 V under the supply so that with a 10 % supply droop (1.08 V) the inputs stay under the supply. The benches run at each end and at the typical value.

## Binding rows

Limits are the specification's; margin is + inside the limit and − past it. A delay of "no decision" means that no output crossed in the bench's window.

| row | view | corner | T °C | vcm V | figure | at | limit | margin | margin % | verdict | path |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | schematic | tt | −40 | 0.70 | 15.68 mV | - | ≤ 30 mV | +14.32 mV | +47.7 % | met | cace+runner |
| offset | schematic | tt | −40 | 1.00 | 27.38 mV | - | ≤ 30 mV | +2.623 mV | +8.7 % | met | cace+runner |
| offset | schematic | tt | 27 | 0.70 | 16.11 mV | - | ≤ 30 mV | +13.89 mV | +46.3 % | met | cace+runner |
| offset | schematic | tt | 27 | 1.00 | 29.99 mV | - | ≤ 30 mV | +0.01268 mV | +0.0 % | met | cace+runner |
| offset | schematic | tt | 85 | 0.70 | 16.7 mV | - | ≤ 30 mV | +13.3 mV | +44.3 % | met | cace+runner |
| offset | schematic | tt | 85 | 1.00 | 32.49 mV | - | ≤ 30 mV | −2.486 mV | −8.3 % | MISSED | cace+runner |
| offset | schematic | ss | −40 | 0.70 | 15.53 mV | - | ≤ 30 mV | +14.47 mV | +48.2 % | met | cace+runner |
| offset | schematic | ss | −40 | 1.00 | 27.69 mV | - | ≤ 30 mV | +2.308 mV | +7.7 % | met | cace+runner |
| offset | schematic | ss | 27 | 0.70 | 15.89 mV | - | ≤ 30 mV | +14.11 mV | +47.0 % | met | cace+runner |
| offset | schematic | ss | 27 | 1.00 | 29.49 mV | - | ≤ 30 mV | +0.5102 mV | +1.7 % | met | cace+runner |
| offset | schematic | ss | 85 | 0.70 | 16.31 mV | - | ≤ 30 mV | +13.69 mV | +45.6 % | met | cace+runner |
| offset | schematic | ss | 85 | 1.00 | 31.19 mV | - | ≤ 30 mV | −1.187 mV | −4.0 % | MISSED | cace+runner |
| offset | schematic | ff | −40 | 0.70 | 15.9 mV | - | ≤ 30 mV | +14.1 mV | +47.0 % | met | cace+runner |
| offset | schematic | ff | −40 | 1.00 | 27.91 mV | - | ≤ 30 mV | +2.086 mV | +7.0 % | met | cace+runner |
| offset | schematic | ff | 27 | 0.70 | 16.53 mV | - | ≤ 30 mV | +13.47 mV | +44.9 % | met | cace+runner |
| offset | schematic | ff | 27 | 1.00 | 31.36 mV | - | ≤ 30 mV | −1.358 mV | −4.5 % | MISSED | cace+runner |
| offset | schematic | ff | 85 | 0.70 | 17.11 mV | - | ≤ 30 mV | +12.89 mV | +43.0 % | met | cace+runner |
| offset | schematic | ff | 85 | 1.00 | 34.98 mV | - | ≤ 30 mV | −4.98 mV | −16.6 % | MISSED | cace+runner |
| offset | extracted | tt | −40 | 0.70 | 15.13 mV | - | ≤ 30 mV | +14.87 mV | +49.6 % | met | runner |
| offset | extracted | tt | −40 | 1.00 | 30.31 mV | - | ≤ 30 mV | −0.3103 mV | −1.0 % | MISSED | runner |
| offset | extracted | tt | 27 | 0.70 | 15.75 mV | - | ≤ 30 mV | +14.25 mV | +47.5 % | met | runner |
| offset | extracted | tt | 27 | 1.00 | 32.88 mV | - | ≤ 30 mV | −2.88 mV | −9.6 % | MISSED | runner |
| offset | extracted | tt | 85 | 0.70 | 16.3 mV | - | ≤ 30 mV | +13.7 mV | +45.7 % | met | runner |
| offset | extracted | tt | 85 | 1.00 | 35.2 mV | - | ≤ 30 mV | −5.198 mV | −17.3 % | MISSED | runner |
| offset | extracted | ss | −40 | 0.70 | 14.94 mV | - | ≤ 30 mV | +15.06 mV | +50.2 % | met | runner |
| offset | extracted | ss | −40 | 1.00 | 29.97 mV | - | ≤ 30 mV | +0.03018 mV | +0.1 % | met | runner |
| offset | extracted | ss | 27 | 0.70 | 15.38 mV | - | ≤ 30 mV | +14.62 mV | +48.7 % | met | runner |
| offset | extracted | ss | 27 | 1.00 | 32.07 mV | - | ≤ 30 mV | −2.073 mV | −6.9 % | MISSED | runner |
| offset | extracted | ss | 85 | 0.70 | 15.91 mV | - | ≤ 30 mV | +14.09 mV | +47.0 % | met | runner |
| offset | extracted | ss | 85 | 1.00 | 33.62 mV | - | ≤ 30 mV | −3.623 mV | −12.1 % | MISSED | runner |
| offset | extracted | ff | −40 | 0.70 | 15.43 mV | - | ≤ 30 mV | +14.57 mV | +48.6 % | met | runner |
| offset | extracted | ff | −40 | 1.00 | 31.09 mV | - | ≤ 30 mV | −1.092 mV | −3.6 % | MISSED | runner |
| offset | extracted | ff | 27 | 0.70 | 16.21 mV | - | ≤ 30 mV | +13.79 mV | +46.0 % | met | runner |
| offset | extracted | ff | 27 | 1.00 | 34.45 mV | - | ≤ 30 mV | −4.452 mV | −14.8 % | MISSED | runner |
| offset | extracted | ff | 85 | 0.70 | 16.92 mV | - | ≤ 30 mV | +13.08 mV | +43.6 % | met | runner |
| offset | extracted | ff | 85 | 1.00 | 37.58 mV | - | ≤ 30 mV | −7.576 mV | −25.3 % | MISSED | runner |
| noise | schematic | tt | −40 | 1.00 | 0.8187 mV | - | ≤ 1.5 mV | +0.6813 mV | +45.4 % | met | cace+runner |
| noise | schematic | tt | 27 | 1.00 | 1.168 mV | - | ≤ 1.5 mV | +0.332 mV | +22.1 % | met | cace+runner |
| noise | schematic | tt | 85 | 1.00 | 1.308 mV | - | ≤ 1.5 mV | +0.192 mV | +12.8 % | met | cace+runner |
| noise | schematic | ss | −40 | 1.00 | 0.8361 mV | - | ≤ 1.5 mV | +0.6639 mV | +44.3 % | met | cace+runner |
| noise | schematic | ss | 27 | 1.00 | 1.246 mV | - | ≤ 1.5 mV | +0.2537 mV | +16.9 % | met | cace+runner |
| noise | schematic | ss | 85 | 1.00 | 1.336 mV | - | ≤ 1.5 mV | +0.1644 mV | +11.0 % | met | cace+runner |
| noise | schematic | ff | −40 | 1.00 | 0.7774 mV | - | ≤ 1.5 mV | +0.7226 mV | +48.2 % | met | cace+runner |
| noise | schematic | ff | 27 | 1.00 | 1.111 mV | - | ≤ 1.5 mV | +0.3892 mV | +25.9 % | met | cace+runner |
| noise | schematic | ff | 85 | 1.00 | 1.421 mV | - | ≤ 1.5 mV | +0.07888 mV | +5.3 % | met | cace+runner |
| noise | extracted | tt | −40 | 1.00 | 0.6333 mV | - | ≤ 1.5 mV | +0.8667 mV | +57.8 % | met | runner |
| noise | extracted | tt | 27 | 1.00 | 0.8852 mV | - | ≤ 1.5 mV | +0.6148 mV | +41.0 % | met | runner |
| noise | extracted | tt | 85 | 1.00 | 1.016 mV | - | ≤ 1.5 mV | +0.4841 mV | +32.3 % | met | runner |
| noise | extracted | ss | −40 | 1.00 | 0.5476 mV | - | ≤ 1.5 mV | +0.9524 mV | +63.5 % | met | runner |
| noise | extracted | ss | 27 | 1.00 | 0.7005 mV | - | ≤ 1.5 mV | +0.7995 mV | +53.3 % | met | runner |
| noise | extracted | ss | 85 | 1.00 | 0.9185 mV | - | ≤ 1.5 mV | +0.5815 mV | +38.8 % | met | runner |
| noise | extracted | ff | −40 | 1.00 | 0.7027 mV | - | ≤ 1.5 mV | +0.7973 mV | +53.2 % | met | runner |
| noise | extracted | ff | 27 | 1.00 | 0.847 mV | - | ≤ 1.5 mV | +0.653 mV | +43.5 % | met | runner |
| noise | extracted | ff | 85 | 1.00 | 1.092 mV | - | ≤ 1.5 mV | +0.4083 mV | +27.2 % | met | runner |
| delay | schematic | tt | −40 | 0.70 | 0.7969 ns | vid− | ≤ 3 ns | +2.203 ns | +73.4 % | met | cace+runner |
| delay | schematic | tt | −40 | 0.85 | 0.6036 ns | vid− | ≤ 3 ns | +2.396 ns | +79.9 % | met | cace+runner |
| delay | schematic | tt | −40 | 1.00 | 0.6184 ns | vid− | ≤ 3 ns | +2.382 ns | +79.4 % | met | cace+runner |
| delay | schematic | tt | 27 | 0.70 | 0.8013 ns | vid− | ≤ 3 ns | +2.199 ns | +73.3 % | met | cace+runner |
| delay | schematic | tt | 27 | 0.85 | 0.6725 ns | vid− | ≤ 3 ns | +2.327 ns | +77.6 % | met | cace+runner |
| delay | schematic | tt | 27 | 1.00 | 0.6862 ns | vid− | ≤ 3 ns | +2.314 ns | +77.1 % | met | cace+runner |
| delay | schematic | tt | 85 | 0.70 | 0.8307 ns | vid− | ≤ 3 ns | +2.169 ns | +72.3 % | met | cace+runner |
| delay | schematic | tt | 85 | 0.85 | 0.7261 ns | vid− | ≤ 3 ns | +2.274 ns | +75.8 % | met | cace+runner |
| delay | schematic | tt | 85 | 1.00 | 0.7385 ns | vid− | ≤ 3 ns | +2.261 ns | +75.4 % | met | cace+runner |
| delay | schematic | ss | −40 | 0.70 | 1.037 ns | vid− | ≤ 3 ns | +1.963 ns | +65.4 % | met | cace+runner |
| delay | schematic | ss | −40 | 0.85 | 0.7312 ns | vid− | ≤ 3 ns | +2.269 ns | +75.6 % | met | cace+runner |
| delay | schematic | ss | −40 | 1.00 | 0.7754 ns | vid− | ≤ 3 ns | +2.225 ns | +74.2 % | met | cace+runner |
| delay | schematic | ss | 27 | 0.70 | 0.9816 ns | vid− | ≤ 3 ns | +2.018 ns | +67.3 % | met | cace+runner |
| delay | schematic | ss | 27 | 0.85 | 0.7937 ns | vid− | ≤ 3 ns | +2.206 ns | +73.5 % | met | cace+runner |
| delay | schematic | ss | 27 | 1.00 | 0.8223 ns | vid− | ≤ 3 ns | +2.178 ns | +72.6 % | met | cace+runner |
| delay | schematic | ss | 85 | 0.70 | 0.9858 ns | vid− | ≤ 3 ns | +2.014 ns | +67.1 % | met | cace+runner |
| delay | schematic | ss | 85 | 0.85 | 0.8402 ns | vid− | ≤ 3 ns | +2.16 ns | +72.0 % | met | cace+runner |
| delay | schematic | ss | 85 | 1.00 | 0.86 ns | vid− | ≤ 3 ns | +2.14 ns | +71.3 % | met | cace+runner |
| delay | schematic | ff | −40 | 0.70 | 0.6471 ns | vid− | ≤ 3 ns | +2.353 ns | +78.4 % | met | cace+runner |
| delay | schematic | ff | −40 | 0.85 | 0.517 ns | vid− | ≤ 3 ns | +2.483 ns | +82.8 % | met | cace+runner |
| delay | schematic | ff | −40 | 1.00 | 0.5258 ns | vid− | ≤ 3 ns | +2.474 ns | +82.5 % | met | cace+runner |
| delay | schematic | ff | 27 | 0.70 | 0.6832 ns | vid− | ≤ 3 ns | +2.317 ns | +77.2 % | met | cace+runner |
| delay | schematic | ff | 27 | 0.85 | 0.5899 ns | vid− | ≤ 3 ns | +2.41 ns | +80.3 % | met | cace+runner |
| delay | schematic | ff | 27 | 1.00 | 0.5991 ns | vid− | ≤ 3 ns | +2.401 ns | +80.0 % | met | cace+runner |
| delay | schematic | ff | 85 | 0.70 | 0.7286 ns | vid− | ≤ 3 ns | +2.271 ns | +75.7 % | met | cace+runner |
| delay | schematic | ff | 85 | 0.85 | 0.6491 ns | vid− | ≤ 3 ns | +2.351 ns | +78.4 % | met | cace+runner |
| delay | schematic | ff | 85 | 1.00 | 0.6598 ns | vid− | ≤ 3 ns | +2.34 ns | +78.0 % | met | cace+runner |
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
| energy | schematic | tt | −40 | 0.70 | 78.02 fJ | vid− | ≤ 250 fJ | +172 fJ | +68.8 % | met | cace+runner |
| energy | schematic | tt | −40 | 0.85 | 88.61 fJ | vid+ | ≤ 250 fJ | +161.4 fJ | +64.6 % | met | cace+runner |
| energy | schematic | tt | −40 | 1.00 | 99.62 fJ | vid+ | ≤ 250 fJ | +150.4 fJ | +60.2 % | met | cace+runner |
| energy | schematic | tt | 27 | 0.70 | 87.06 fJ | vid− | ≤ 250 fJ | +162.9 fJ | +65.2 % | met | cace+runner |
| energy | schematic | tt | 27 | 0.85 | 97.75 fJ | vid− | ≤ 250 fJ | +152.3 fJ | +60.9 % | met | cace+runner |
| energy | schematic | tt | 27 | 1.00 | 109.2 fJ | vid− | ≤ 250 fJ | +140.8 fJ | +56.3 % | met | cace+runner |
| energy | schematic | tt | 85 | 0.70 | 101.7 fJ | vid− | ≤ 250 fJ | +148.3 fJ | +59.3 % | met | cace+runner |
| energy | schematic | tt | 85 | 0.85 | 112.9 fJ | vid− | ≤ 250 fJ | +137.1 fJ | +54.8 % | met | cace+runner |
| energy | schematic | tt | 85 | 1.00 | 125 fJ | vid− | ≤ 250 fJ | +125 fJ | +50.0 % | met | cace+runner |
| energy | schematic | ss | −40 | 0.70 | 74.96 fJ | vid+ | ≤ 250 fJ | +175 fJ | +70.0 % | met | cace+runner |
| energy | schematic | ss | −40 | 0.85 | 84.89 fJ | vid− | ≤ 250 fJ | +165.1 fJ | +66.0 % | met | cace+runner |
| energy | schematic | ss | −40 | 1.00 | 95.35 fJ | vid− | ≤ 250 fJ | +154.7 fJ | +61.9 % | met | cace+runner |
| energy | schematic | ss | 27 | 0.70 | 82.33 fJ | vid− | ≤ 250 fJ | +167.7 fJ | +67.1 % | met | cace+runner |
| energy | schematic | ss | 27 | 0.85 | 92.27 fJ | vid− | ≤ 250 fJ | +157.7 fJ | +63.1 % | met | cace+runner |
| energy | schematic | ss | 27 | 1.00 | 103 fJ | vid− | ≤ 250 fJ | +147 fJ | +58.8 % | met | cace+runner |
| energy | schematic | ss | 85 | 0.70 | 90.58 fJ | vid+ | ≤ 250 fJ | +159.4 fJ | +63.8 % | met | cace+runner |
| energy | schematic | ss | 85 | 0.85 | 101 fJ | vid+ | ≤ 250 fJ | +149 fJ | +59.6 % | met | cace+runner |
| energy | schematic | ss | 85 | 1.00 | 112.3 fJ | vid− | ≤ 250 fJ | +137.7 fJ | +55.1 % | met | cace+runner |
| energy | schematic | ff | −40 | 0.70 | 82.51 fJ | vid+ | ≤ 250 fJ | +167.5 fJ | +67.0 % | met | cace+runner |
| energy | schematic | ff | −40 | 0.85 | 94.05 fJ | vid+ | ≤ 250 fJ | +155.9 fJ | +62.4 % | met | cace+runner |
| energy | schematic | ff | −40 | 1.00 | 106.1 fJ | vid+ | ≤ 250 fJ | +143.9 fJ | +57.5 % | met | cace+runner |
| energy | schematic | ff | 27 | 0.70 | 98.21 fJ | vid+ | ≤ 250 fJ | +151.8 fJ | +60.7 % | met | cace+runner |
| energy | schematic | ff | 27 | 0.85 | 109.8 fJ | vid+ | ≤ 250 fJ | +140.2 fJ | +56.1 % | met | cace+runner |
| energy | schematic | ff | 27 | 1.00 | 122.3 fJ | vid+ | ≤ 250 fJ | +127.7 fJ | +51.1 % | met | cace+runner |
| energy | schematic | ff | 85 | 0.70 | 137.9 fJ | vid+ | ≤ 250 fJ | +112.1 fJ | +44.8 % | met | cace+runner |
| energy | schematic | ff | 85 | 0.85 | 150 fJ | vid+ | ≤ 250 fJ | +100 fJ | +40.0 % | met | cace+runner |
| energy | schematic | ff | 85 | 1.00 | 163.1 fJ | vid+ | ≤ 250 fJ | +86.89 fJ | +34.8 % | met | cace+runner |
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
| kickback | schematic | tt | −40 | 0.70 | 7.18 mV | vid+ | ≤ 15 mV | +7.82 mV | +52.1 % | met | cace+runner |
| kickback | schematic | tt | −40 | 0.85 | 9.826 mV | vid+ | ≤ 15 mV | +5.174 mV | +34.5 % | met | cace+runner |
| kickback | schematic | tt | −40 | 1.00 | 12.63 mV | vid+ | ≤ 15 mV | +2.369 mV | +15.8 % | met | cace+runner |
| kickback | schematic | tt | 27 | 0.70 | 8.057 mV | vid+ | ≤ 15 mV | +6.943 mV | +46.3 % | met | cace+runner |
| kickback | schematic | tt | 27 | 0.85 | 10.69 mV | vid+ | ≤ 15 mV | +4.313 mV | +28.8 % | met | cace+runner |
| kickback | schematic | tt | 27 | 1.00 | 13.47 mV | vid+ | ≤ 15 mV | +1.533 mV | +10.2 % | met | cace+runner |
| kickback | schematic | tt | 85 | 0.70 | 8.788 mV | vid+ | ≤ 15 mV | +6.212 mV | +41.4 % | met | cace+runner |
| kickback | schematic | tt | 85 | 0.85 | 11.41 mV | vid+ | ≤ 15 mV | +3.593 mV | +24.0 % | met | cace+runner |
| kickback | schematic | tt | 85 | 1.00 | 14.17 mV | vid+ | ≤ 15 mV | +0.8333 mV | +5.6 % | met | cace+runner |
| kickback | schematic | ss | −40 | 0.70 | 6.617 mV | vid+ | ≤ 15 mV | +8.383 mV | +55.9 % | met | cace+runner |
| kickback | schematic | ss | −40 | 0.85 | 9.224 mV | vid+ | ≤ 15 mV | +5.776 mV | +38.5 % | met | cace+runner |
| kickback | schematic | ss | −40 | 1.00 | 12 mV | vid+ | ≤ 15 mV | +2.999 mV | +20.0 % | met | cace+runner |
| kickback | schematic | ss | 27 | 0.70 | 7.505 mV | vid+ | ≤ 15 mV | +7.495 mV | +50.0 % | met | cace+runner |
| kickback | schematic | ss | 27 | 0.85 | 10.09 mV | vid+ | ≤ 15 mV | +4.906 mV | +32.7 % | met | cace+runner |
| kickback | schematic | ss | 27 | 1.00 | 12.85 mV | vid+ | ≤ 15 mV | +2.149 mV | +14.3 % | met | cace+runner |
| kickback | schematic | ss | 85 | 0.70 | 8.255 mV | vid+ | ≤ 15 mV | +6.745 mV | +45.0 % | met | cace+runner |
| kickback | schematic | ss | 85 | 0.85 | 10.83 mV | vid+ | ≤ 15 mV | +4.168 mV | +27.8 % | met | cace+runner |
| kickback | schematic | ss | 85 | 1.00 | 13.57 mV | vid+ | ≤ 15 mV | +1.432 mV | +9.5 % | met | cace+runner |
| kickback | schematic | ff | −40 | 0.70 | 7.75 mV | vid+ | ≤ 15 mV | +7.25 mV | +48.3 % | met | cace+runner |
| kickback | schematic | ff | −40 | 0.85 | 10.43 mV | vid+ | ≤ 15 mV | +4.565 mV | +30.4 % | met | cace+runner |
| kickback | schematic | ff | −40 | 1.00 | 13.26 mV | vid+ | ≤ 15 mV | +1.739 mV | +11.6 % | met | cace+runner |
| kickback | schematic | ff | 27 | 0.70 | 8.611 mV | vid+ | ≤ 15 mV | +6.389 mV | +42.6 % | met | cace+runner |
| kickback | schematic | ff | 27 | 0.85 | 11.28 mV | vid+ | ≤ 15 mV | +3.724 mV | +24.8 % | met | cace+runner |
| kickback | schematic | ff | 27 | 1.00 | 14.08 mV | vid− | ≤ 15 mV | +0.9199 mV | +6.1 % | met | cace+runner |
| kickback | schematic | ff | 85 | 0.70 | 9.307 mV | vid+ | ≤ 15 mV | +5.693 mV | +38.0 % | met | cace+runner |
| kickback | schematic | ff | 85 | 0.85 | 11.94 mV | vid+ | ≤ 15 mV | +3.057 mV | +20.4 % | met | cace+runner |
| kickback | schematic | ff | 85 | 1.00 | 14.73 mV | vid+ | ≤ 15 mV | +0.2726 mV | +1.8 % | met | cace+runner |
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

- offset: worst 37.58 mV at extracted ff 85 °C vcm 1.00 V, limit ≤ 30 mV, margin −7.576 mV (−25.3 %): MISSED at 12 of 36 conditions
- noise: worst 1.421 mV at schematic ff 85 °C vcm 1.00 V, limit ≤ 1.5 mV, margin +0.07888 mV (+5.3 %): met at all 18 conditions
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
| inrange schematic | pass | 720 values, limit ≥ 1 |
| noise_hyst schematic | pass | 9 values, limit ≤ 0.1 |
| noise_memory schematic | pass | 9 values, limit ≥ -4 and ≤ 4 |
| noise_undecided schematic | pass | 9 values, limit ≤ 0.01 |
| sign schematic | pass | 54 values, limit ≥ 1 |
| undecided schematic | pass | 720 values, limit ≤ 0 |
| delay independent schematic | pass | 54 pairs (below) |
| kickback independent schematic | pass | 54 pairs (below) |
| delay_od independent schematic | pass | 24 pairs (below) |
| energy independent schematic | pass | 54 pairs (below) |
| dv_out independent schematic | pass | 54 pairs (below) |
| dv_tdr independent schematic | pass | 20 pairs (below) |
| tau two ways schematic | pass | tau_transient / tau_op within 0.901..1.350; op bookkeeping within its series bound + 0.5%; least ratio 0.993 (tau_curve, curve ss -40 °C vcm 0.7 V), greatest 1.226 (tau_fit, ff 85.0 °C vcm 0.7 V) |
| noise independent schematic | FAIL | band 0.73 .. 1.45 of the kT/C-type estimate; ff -40 °C vcm 1 V: bench 0.7774 mV, estimate 0.4698 mV: FAIL (sigma / estimate = 1.655, band 0.73 .. 1.45: past the band above); ff 27 °C vcm 1 V: bench 1.111 mV, estimate 0.5844 mV: FAIL (sigma / estimate = 1.901, band 0.73 .. 1.45: past the band above); ff 85 °C vcm 1 V: bench 1.421 mV, estimate 0.6788 mV: FAIL (sigma / estimate = 2.094, band 0.73 .. 1.45: past the band above); ss -40 °C vcm 1 V: bench 0.8361 mV, estimate 0.4653 mV: FAIL (sigma / estimate = 1.797, band 0.73 .. 1.45: past the band above); ss 27 °C vcm 1 V: bench 1.246 mV, estimate 0.5816 mV: FAIL (sigma / estimate = 2.143, band 0.73 .. 1.45: past the band above); ss 85 °C vcm 1 V: bench 1.336 mV, estimate 0.6763 mV: FAIL (sigma / estimate = 1.975, band 0.73 .. 1.45: past the band above); tt -40 °C vcm 1 V: bench 0.8187 mV, estimate 0.47 mV: FAIL (sigma / estimate = 1.742, band 0.73 .. 1.45: past the band above); tt 27 °C vcm 1 V: bench 1.168 mV, estimate 0.5862 mV: FAIL (sigma / estimate = 1.992, band 0.73 .. 1.45: past the band above); tt 85 °C vcm 1 V: bench 1.308 mV, estimate 0.6807 mV: FAIL (sigma / estimate = 1.921, band 0.73 .. 1.45: past the band above) |
| noise sources static schematic | pass | tt 27 °C vcm 1 V: transient variance / .noise variance (1/f removed, hold sinc^2), tolerance ±10%; XM0 (tail): ratio 1.014 ± 0.014 pass; XM1 (input_p): ratio 0.989 ± 0.013 pass; XM2 (input_n): ratio 1.008 ± 0.013 pass; XM3 (latch_n_n): ratio 1.005 ± 0.015 pass; XM4 (latch_n_p): ratio 0.997 ± 0.012 pass; XM5 (latch_p_n): ratio 0.987 ± 0.012 pass; XM6 (latch_p_p): ratio 1.011 ± 0.012 pass; XM7 (reset): ratio 1.002 ± 0.014 pass; XM8 (reset): ratio 0.982 ± 0.012 pass; XM9 (reset): ratio 0.967 ± 0.014 pass; XM10 (reset): ratio 0.975 ± 0.013 pass |
| offset independent schematic | pass | 774 pairs (below) |
| inrange extracted | pass | 720 values, limit ≥ 1 |
| noise_hyst extracted | pass | 9 values, limit ≤ 0.1 |
| noise_memory extracted | pass | 9 values, limit ≥ -4 and ≤ 4 |
| noise_undecided extracted | pass | 9 values, limit ≤ 0.01 |
| sign extracted | pass | 54 values, limit ≥ 1 |
| undecided extracted | pass | 720 values, limit ≤ 0 |
| dv_out independent extracted | pass | 54 pairs (below) |
| delay independent extracted | pass | 54 pairs (below) |
| kickback independent extracted | pass | 54 pairs (below) |
| dv_tdr independent extracted | pass | 20 pairs (below) |
| delay_od independent extracted | pass | 24 pairs (below) |
| energy independent extracted | pass | 54 pairs (below) |
| noise independent extracted | FAIL | band 0.73 .. 1.45 of the kT/C-type estimate; ff -40 °C vcm 1 V: bench 0.7027 mV, estimate 0.4274 mV: FAIL (sigma / estimate = 1.644, band 0.73 .. 1.45: past the band above); ff 27 °C vcm 1 V: bench 0.847 mV, estimate 0.5271 mV: FAIL (sigma / estimate = 1.607, band 0.73 .. 1.45: past the band above); ff 85 °C vcm 1 V: bench 1.092 mV, estimate 0.6095 mV: FAIL (sigma / estimate = 1.791, band 0.73 .. 1.45: past the band above); ss -40 °C vcm 1 V: bench 0.5476 mV, estimate 0.4176 mV: pass (sigma / estimate = 1.311, band 0.73 .. 1.45: agree); ss 27 °C vcm 1 V: bench 0.7005 mV, estimate 0.5133 mV: pass (sigma / estimate = 1.365, band 0.73 .. 1.45: agree); ss 85 °C vcm 1 V: bench 0.9185 mV, estimate 0.5946 mV: FAIL (sigma / estimate = 1.545, band 0.73 .. 1.45: past the band above); tt -40 °C vcm 1 V: bench 0.6333 mV, estimate 0.4244 mV: FAIL (sigma / estimate = 1.492, band 0.73 .. 1.45: past the band above); tt 27 °C vcm 1 V: bench 0.8852 mV, estimate 0.5229 mV: FAIL (sigma / estimate = 1.693, band 0.73 .. 1.45: past the band above); tt 85 °C vcm 1 V: bench 1.016 mV, estimate 0.6049 mV: FAIL (sigma / estimate = 1.679, band 0.73 .. 1.45: past the band above) |
| tau two ways extracted | pass | tau_transient / tau_op within 0.901..1.350; op bookkeeping within its series bound + 0.5%; least ratio 1.008 (tau_slope, ss -40.0 °C vcm 0.7 V), greatest 1.222 (tau_fit, ff 85.0 °C vcm 0.7 V); the delay-versus-overdrive curves give no tau on this view (the curve has no decision at \|vid\| 0.1 mV) |
| noise sources static extracted | pass | tt 27 °C vcm 1 V: transient variance / .noise variance (1/f removed, hold sinc^2), tolerance ±10%; X0 (latch_n_p): ratio 0.999 ± 0.011 pass; X2 (input_p): ratio 0.980 ± 0.013 pass; X3 (input_p): ratio 1.003 ± 0.012 pass; X4 (reset): ratio 0.988 ± 0.012 pass; X5 (tail): ratio 1.024 ± 0.014 pass; X6 (latch_p_n): ratio 0.976 ± 0.012 pass; X7 (reset): ratio 0.994 ± 0.012 pass; X9 (reset): ratio 0.992 ± 0.013 pass; X10 (input_n): ratio 1.011 ± 0.013 pass; X11 (latch_p_p): ratio 1.005 ± 0.012 pass; X12 (input_n): ratio 0.996 ± 0.010 pass; X14 (reset): ratio 0.981 ± 0.012 pass; X15 (tail): ratio 1.016 ± 0.010 pass; X16 (latch_n_n): ratio 1.004 ± 0.015 pass |
| offset independent extracted | pass | 774 pairs (below) |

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

offset independent schematic:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | None | 0.00565 | 0.005499 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00335 | −0.003201 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00185 | 0.001699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00545 | −0.005301 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00415 | −0.004001 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00075 | −0.0009008 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00535 | 0.005199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00295 | 0.002799 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00045 | 0.0005991 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00315 | 0.003299 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00255 | 0.002699 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00505 | 0.005199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00705 | −0.007201 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00065 | −0.0005009 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00375 | 0.003899 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00775 | −0.007901 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00185 | −0.001701 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00565 | 0.005499 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00035 | −0.0002008 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00065 | −0.0008009 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00715 | 0.006999 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00275 | −0.002601 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00875 | 0.008599 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00785 | 0.007699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00465 | 0.004799 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00085 | −0.0007009 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00905 | 0.008899 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00245 | −0.002301 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00605 | −0.005901 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00585 | −0.006001 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00475 | −0.004901 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00045 | 0.0002992 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00385 | 0.003999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00105 | −0.0009009 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00205 | 0.002199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00365 | 0.003799 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00175 | 0.001899 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00185 | −0.001701 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.01215 | 0.0123 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00845 | 0.008299 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.0159 | 0.01585 | pass | agree by -0.0456 mV, within ±1.8 mV (40 samples) |
| ff | −40 | 0.70 | None | 0.001215 | 0.001237 | pass | agree by +0.0217 mV, within ±0.3 mV (40 samples) |
| ff | −40 | 0.70 | None | 0.004894 | 0.004872 | pass | agree by -0.0224 mV, within ±0.5 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.00535 | 0.005499 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00125 | −0.001101 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00445 | 0.004299 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00775 | −0.007901 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00125 | −0.001401 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00455 | −0.004401 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00155 | 0.001699 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00055 | 0.0006991 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00125 | −0.001101 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00615 | 0.005999 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00915 | 0.009299 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00435 | 0.004499 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01665 | −0.0165 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00585 | 0.005699 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00685 | 0.006699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00535 | −0.005501 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00065 | −0.0005009 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01615 | 0.0157 | pass | agree by -0.4508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00575 | 0.005599 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00605 | 0.005899 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00205 | 0.002199 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 5e−05 | 0.0001991 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00505 | 0.005199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00485 | 0.004699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.02345 | 0.0233 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01155 | 0.0114 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.02055 | 0.0204 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00205 | 0.001899 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01285 | −0.0127 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00705 | −0.006901 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00495 | −0.005101 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00335 | 0.003199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00165 | −0.001501 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00705 | 0.007199 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00185 | 0.001699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00305 | 0.003199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00585 | 0.005999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00435 | 0.004199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.02065 | 0.0205 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01045 | 0.009999 | pass | agree by -0.4508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.02791 | 0.02766 | pass | agree by -0.2581 mV, within ±1.8 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.00333 | 0.003307 | pass | agree by -0.0233 mV, within ±0.3 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.008195 | 0.008116 | pass | agree by -0.0783 mV, within ±0.5 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.00515 | 0.004999 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00315 | −0.003001 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00215 | 0.002299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00555 | −0.005401 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00405 | −0.003901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00115 | −0.001301 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00515 | 0.005299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00285 | 0.002999 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00015 | 0.0002994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00295 | 0.003099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00515 | 0.005299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00785 | −0.008001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00025 | −0.0001006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00375 | 0.003899 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00785 | −0.008001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00175 | −0.001601 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00655 | 0.006399 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00035 | −0.0002006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −5e−05 | 9.94e−05 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00705 | 0.006899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00285 | −0.002701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00885 | 0.008699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00765 | 0.007499 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00595 | 0.006099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 5e−05 | 0.0001994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00985 | 0.009699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00235 | −0.002201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00625 | −0.006101 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00635 | −0.006201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00495 | −0.005101 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00035 | 0.0004994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00355 | 0.003699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00055 | −0.0004006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00215 | 0.002299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00365 | 0.003799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00195 | 0.002099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00175 | −0.001601 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.01295 | 0.0131 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00875 | 0.008599 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.01653 | 0.01651 | pass | agree by -0.0239 mV, within ±1.8 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.001323 | 0.001382 | pass | agree by +0.0594 mV, within ±0.3 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.005071 | 0.005043 | pass | agree by -0.0278 mV, within ±0.5 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.00375 | 0.003899 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00135 | −0.001201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00535 | 0.005199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00805 | −0.007901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00035 | −0.0005006 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00545 | −0.005301 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00105 | 0.001199 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00015 | 0.0002994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00225 | −0.002101 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00665 | 0.0065 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00955 | 0.009699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00395 | 0.004099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01885 | −0.0187 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00705 | 0.006899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00715 | 0.006999 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00525 | −0.005401 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00075 | −0.0006006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01935 | 0.0189 | pass | agree by -0.4506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00605 | 0.005899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00795 | 0.007799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00205 | 0.002199 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00105 | −0.0009006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00525 | 0.005099 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00435 | 0.004199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.02695 | 0.0265 | pass | agree by -0.4506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01385 | 0.0137 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.02275 | 0.0223 | pass | agree by -0.4506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00235 | 0.002499 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01365 | −0.0135 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00845 | −0.008301 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00515 | −0.005301 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00345 | 0.003299 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00285 | −0.002701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00835 | 0.008199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00195 | 0.001799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00265 | 0.002799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00605 | 0.006199 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00425 | 0.004399 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.02285 | 0.0227 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01215 | 0.0117 | pass | agree by -0.4506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.03136 | 0.03092 | pass | agree by -0.4400 mV, within ±1.8 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.003595 | 0.003564 | pass | agree by -0.0306 mV, within ±0.3 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.009254 | 0.009118 | pass | agree by -0.1365 mV, within ±0.5 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.00495 | 0.0051 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00255 | 0.0024 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00555 | −0.0057 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00415 | −0.004 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00145 | −0.0016 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00505 | 0.0052 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00285 | 0.0027 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 5e−05 | 0.0001996 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00355 | 0.0034 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00355 | 0.0037 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00545 | 0.0056 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00865 | −0.0088 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00035 | 0.0001996 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00385 | 0.004 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00775 | −0.0079 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00155 | −0.0017 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00705 | 0.0069 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00035 | −0.0002003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00065 | 0.0004996 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00695 | 0.0068 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00885 | 0.0087 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00735 | 0.0072 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00725 | 0.0074 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00105 | 0.0012 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.01065 | 0.0105 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00225 | −0.0021 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00655 | −0.0064 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00645 | −0.0063 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00505 | −0.0052 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00015 | 0.0002997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00315 | 0.0033 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −5e−05 | 9.963e−05 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00245 | 0.0023 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00375 | 0.0039 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00135 | −0.0012 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.01345 | 0.0136 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00885 | 0.0087 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.01711 | 0.01711 | pass | agree by -0.0025 mV, within ±1.8 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.001485 | 0.0015 | pass | agree by +0.0146 mV, within ±0.3 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.005208 | 0.005203 | pass | agree by -0.0057 mV, within ±0.5 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.00315 | 0.0033 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00065 | −0.0005004 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00645 | 0.0063 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00825 | −0.0084 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00085 | −0.001 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00635 | −0.0062 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00055 | 0.0006996 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00015 | −3.75e−07 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00335 | −0.0032 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00735 | 0.0072 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01055 | 0.0107 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00415 | 0.0043 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.02085 | −0.0207 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00855 | 0.0084 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00745 | 0.0073 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00475 | −0.0049 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00055 | −0.0004004 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.02215 | 0.0217 | pass | agree by -0.4503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00595 | 0.0061 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01015 | 0.01 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00215 | 0.002 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00155 | −0.0014 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00565 | 0.0055 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00375 | 0.0036 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.03065 | 0.0302 | pass | agree by -0.4504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01665 | 0.0165 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.02555 | 0.0254 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00245 | 0.0023 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01495 | −0.0148 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00955 | −0.0094 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00475 | −0.0049 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00295 | 0.0031 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00445 | −0.0043 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00955 | 0.0094 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00265 | 0.0025 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00205 | 0.0022 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00665 | 0.0068 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00465 | 0.0048 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.02415 | 0.024 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01345 | 0.013 | pass | agree by -0.4504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.03498 | 0.03462 | pass | agree by -0.3647 mV, within ±1.8 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.00396 | 0.00393 | pass | agree by -0.0304 mV, within ±0.3 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.01034 | 0.01023 | pass | agree by -0.1115 mV, within ±0.5 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.00595 | 0.0061 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00365 | −0.0035 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00155 | 0.0017 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00535 | −0.0055 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00445 | −0.0043 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00045 | −0.0006002 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00535 | 0.0052 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00295 | 0.0031 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00035 | 0.0004998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00315 | 0.0033 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00175 | 0.0019 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00475 | 0.0049 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00625 | −0.0064 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00105 | −0.0012 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00375 | 0.0036 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00765 | −0.0078 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00195 | −0.0018 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00525 | 0.0051 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00045 | −0.0003002 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00115 | −0.0013 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00735 | 0.0072 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00295 | −0.0028 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00895 | 0.0088 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00825 | 0.0081 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00345 | 0.0036 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00175 | −0.0016 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00845 | 0.0086 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00595 | −0.0061 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00585 | −0.0057 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00425 | −0.0044 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00045 | 0.0005998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00405 | 0.0039 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00165 | −0.0015 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00205 | 0.0019 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00335 | 0.0035 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00135 | 0.0015 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00235 | −0.0022 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.01115 | 0.0113 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00865 | 0.0085 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.01553 | 0.01554 | pass | agree by +0.0124 mV, within ±1.8 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.00106 | 0.001082 | pass | agree by +0.0223 mV, within ±0.3 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.004823 | 0.00482 | pass | agree by -0.0033 mV, within ±0.5 mV (40 samples) |
| ss | −40 | 1.00 | None | 0.00655 | 0.0064 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00165 | −0.0015 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00425 | 0.0041 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00775 | −0.0076 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00175 | −0.0016 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00395 | −0.0041 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00125 | 0.0014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 5e−05 | 0.0001998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00165 | −0.0012 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00675 | 0.0066 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00785 | 0.0083 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00325 | 0.0037 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01585 | −0.016 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00595 | 0.0058 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00755 | 0.0074 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00435 | −0.0045 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00085 | −0.0007002 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01665 | 0.0162 | pass | agree by -0.4502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00615 | 0.006 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00605 | 0.0059 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00195 | 0.0018 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00055 | −0.0001002 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00505 | 0.0049 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00545 | 0.0053 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.02325 | 0.0231 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01125 | 0.0111 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.02115 | 0.0207 | pass | agree by -0.4502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00195 | 0.0021 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01375 | −0.0133 | pass | agree by +0.4497 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00675 | −0.0066 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00325 | −0.0037 | pass | agree by -0.4502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00385 | 0.0037 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00265 | −0.0022 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00645 | 0.0066 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00195 | 0.0018 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00185 | 0.0023 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00535 | 0.0055 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00395 | 0.0041 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01905 | 0.0192 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01155 | 0.0108 | pass | agree by -0.7502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.02769 | 0.02738 | pass | agree by -0.3164 mV, within ±1.8 mV (40 samples) |
| ss | −40 | 1.00 | None | 0.00329 | 0.003297 | pass | agree by +0.0073 mV, within ±0.3 mV (40 samples) |
| ss | −40 | 1.00 | None | 0.008134 | 0.008026 | pass | agree by -0.1079 mV, within ±0.5 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.00585 | 0.0057 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00355 | −0.0034 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00175 | 0.0019 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00545 | −0.0056 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00435 | −0.0042 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00065 | −0.0007999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00515 | 0.0053 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00285 | 0.0027 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00015 | 0.0003001 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00205 | 0.0022 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00465 | 0.0048 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00685 | −0.007 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00065 | −0.0007999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00385 | 0.004 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00755 | −0.0077 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00195 | −0.0018 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00595 | 0.0058 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00025 | −0.0003999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00065 | −0.0007999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00725 | 0.0071 | pass | agree by -0.1500 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00305 | −0.0029 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00885 | 0.0087 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00805 | 0.0079 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00445 | 0.0046 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00105 | −0.0009 | pass | agree by +0.1500 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00915 | 0.009 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00255 | −0.0024 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00635 | −0.0062 | pass | agree by +0.1500 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00605 | −0.0059 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00425 | −0.0044 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00055 | 0.0004001 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00365 | 0.0038 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00135 | −0.0012 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00215 | 0.002 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00155 | 0.0017 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00215 | −0.002 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.01165 | 0.0118 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00895 | 0.0088 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.01589 | 0.01584 | pass | agree by -0.0542 mV, within ±1.8 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.00116 | 0.001168 | pass | agree by +0.0076 mV, within ±0.3 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.00491 | 0.00489 | pass | agree by -0.0206 mV, within ±0.5 mV (40 samples) |
| ss | 27 | 1.00 | None | 0.00585 | 0.006 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00165 | −0.0015 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00485 | 0.0047 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00795 | −0.0078 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00175 | −0.0016 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00445 | −0.0046 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00085 | 0.001 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00015 | 6e−08 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00235 | −0.0019 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00705 | 0.0069 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00795 | 0.0084 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00305 | 0.0032 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01685 | −0.017 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00655 | 0.0064 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00775 | 0.0076 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00405 | −0.0045 | pass | agree by -0.4499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00095 | −0.0007999 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01855 | 0.0178 | pass | agree by -0.7499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00625 | 0.0064 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00725 | 0.0068 | pass | agree by -0.4499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00205 | 0.0019 | pass | agree by -0.1500 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00115 | −0.0006999 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00525 | 0.0051 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00525 | 0.0051 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.02505 | 0.0249 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01245 | 0.0123 | pass | agree by -0.1500 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.02235 | 0.0222 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00195 | 0.0021 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01455 | −0.0141 | pass | agree by +0.4500 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00765 | −0.0072 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00305 | −0.0035 | pass | agree by -0.4499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00375 | 0.0039 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00345 | −0.003 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00695 | 0.0071 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00215 | 0.002 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00135 | 0.0018 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00535 | 0.0055 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00375 | 0.0042 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01975 | 0.0202 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01255 | 0.0118 | pass | agree by -0.7499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.02949 | 0.02923 | pass | agree by -0.2586 mV, within ±1.8 mV (40 samples) |
| ss | 27 | 1.00 | None | 0.003397 | 0.003428 | pass | agree by +0.0301 mV, within ±0.3 mV (40 samples) |
| ss | 27 | 1.00 | None | 0.008697 | 0.008601 | pass | agree by -0.0962 mV, within ±0.5 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.00555 | 0.0054 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00345 | −0.0033 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00205 | 0.0019 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00555 | −0.0054 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00435 | −0.0042 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00085 | −0.0009997 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00505 | 0.0052 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00275 | 0.0026 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −5e−05 | 0.0001003 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00345 | 0.0036 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00475 | 0.0049 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00735 | −0.0075 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00035 | −0.0001997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00395 | 0.0038 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00745 | −0.0076 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00185 | −0.0017 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00665 | 0.0065 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00035 | −0.0001997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00015 | −0.0002997 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00725 | 0.0071 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00315 | −0.003 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00895 | 0.0088 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00795 | 0.0078 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00535 | 0.0055 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00045 | −0.0002997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00975 | 0.0096 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00255 | −0.0024 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00655 | −0.0064 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00635 | −0.0062 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00425 | −0.0044 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00045 | 0.0003003 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00335 | 0.0035 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00105 | −0.0008997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00225 | 0.0021 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00315 | 0.0033 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00165 | 0.0018 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00215 | −0.002 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.01205 | 0.0122 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00925 | 0.0091 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.01631 | 0.01622 | pass | agree by -0.0888 mV, within ±1.8 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.00124 | 0.001263 | pass | agree by +0.0228 mV, within ±0.3 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.005024 | 0.004987 | pass | agree by -0.0372 mV, within ±0.5 mV (40 samples) |
| ss | 85 | 1.00 | None | 0.00485 | 0.005 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00155 | −0.0014 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00545 | 0.0053 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00805 | −0.0082 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00175 | −0.0016 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00505 | −0.0049 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00055 | 0.0007003 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00015 | 2.85e−07 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00305 | −0.0026 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00725 | 0.0071 | pass | agree by -0.1496 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00835 | 0.0088 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00315 | 0.0033 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01785 | −0.018 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00705 | 0.0072 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00755 | 0.0074 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00425 | −0.0044 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00095 | −0.0007997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.02015 | 0.0197 | pass | agree by -0.4497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00595 | 0.0061 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00825 | 0.0081 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00235 | 0.0022 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00175 | −0.0013 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00575 | 0.0056 | pass | agree by -0.1496 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00495 | 0.0048 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.02665 | 0.0268 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01355 | 0.0137 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.02345 | 0.0233 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00185 | 0.002 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01485 | −0.0144 | pass | agree by +0.4502 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00865 | −0.0082 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00325 | −0.0037 | pass | agree by -0.4497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00345 | 0.0036 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00395 | −0.0035 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00745 | 0.0076 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00235 | 0.0022 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00115 | 0.0016 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00545 | 0.0056 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00355 | 0.004 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.02085 | 0.0213 | pass | agree by +0.4503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01345 | 0.0127 | pass | agree by -0.7497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.03119 | 0.03109 | pass | agree by -0.0988 mV, within ±1.8 mV (40 samples) |
| ss | 85 | 1.00 | None | 0.003492 | 0.003568 | pass | agree by +0.0753 mV, within ±0.3 mV (40 samples) |
| ss | 85 | 1.00 | None | 0.009232 | 0.009174 | pass | agree by -0.0580 mV, within ±0.5 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.00585 | 0.005999 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00345 | −0.003601 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00165 | 0.001799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00545 | −0.005301 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00435 | −0.004201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00055 | −0.0007005 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00535 | 0.005199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00295 | 0.002799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00045 | 0.0005994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00315 | 0.0033 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00215 | 0.002299 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00485 | 0.004999 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00665 | −0.006801 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00085 | −0.001001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00375 | 0.003899 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00765 | −0.007801 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00185 | −0.002001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00545 | 0.005299 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00035 | −0.0002006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00095 | −0.001101 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00725 | 0.007099 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00285 | −0.002701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00885 | 0.008699 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00805 | 0.007899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00405 | 0.004199 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00135 | −0.001201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00875 | 0.008599 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00255 | −0.002401 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00605 | −0.005901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00585 | −0.005701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00445 | −0.004601 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00045 | 0.0005994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00395 | 0.004099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00135 | −0.001201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00205 | 0.002199 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00345 | 0.003599 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00155 | 0.001699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00215 | −0.002001 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.01155 | 0.0117 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00855 | 0.008399 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.01568 | 0.01566 | pass | agree by -0.0144 mV, within ±1.8 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.001135 | 0.001164 | pass | agree by +0.0294 mV, within ±0.3 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.004848 | 0.004833 | pass | agree by -0.0146 mV, within ±0.5 mV (40 samples) |
| tt | −40 | 1.00 | None | 0.00615 | 0.006299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00135 | −0.001201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00425 | 0.004099 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00765 | −0.007801 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00135 | −0.001501 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00415 | −0.004001 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00165 | 0.001799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00035 | 0.0004994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00105 | −0.0009006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00645 | 0.0063 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00855 | 0.008699 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00395 | 0.004099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01605 | −0.0159 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00585 | 0.005699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00735 | 0.007199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00485 | −0.005001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00075 | −0.0006006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01575 | 0.0153 | pass | agree by -0.4506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00595 | 0.005799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00585 | 0.005399 | pass | agree by -0.4506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00185 | 0.001999 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 5e−05 | 0.0001994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00475 | 0.004899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00515 | 0.004999 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.02305 | 0.0226 | pass | agree by -0.4506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01115 | 0.011 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.02055 | 0.0201 | pass | agree by -0.4505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00215 | 0.001999 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01305 | −0.0129 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00645 | −0.006301 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00425 | −0.004701 | pass | agree by -0.4506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00365 | 0.003499 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00205 | −0.001601 | pass | agree by +0.4494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00675 | 0.006599 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00195 | 0.001799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00265 | 0.003099 | pass | agree by +0.4494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00575 | 0.005899 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00435 | 0.004499 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01975 | 0.0196 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01055 | 0.0101 | pass | agree by -0.4505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.02738 | 0.02699 | pass | agree by -0.3916 mV, within ±1.8 mV (40 samples) |
| tt | −40 | 1.00 | None | 0.00333 | 0.003292 | pass | agree by -0.0381 mV, within ±0.3 mV (40 samples) |
| tt | −40 | 1.00 | None | 0.008016 | 0.007898 | pass | agree by -0.1178 mV, within ±0.5 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.00555 | 0.0054 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00335 | −0.0032 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00195 | 0.0021 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00545 | −0.0056 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00425 | −0.0041 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00085 | −0.001 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00515 | 0.0053 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00275 | 0.0029 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00015 | 0.0002997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00235 | 0.0025 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00485 | 0.005 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00725 | −0.0074 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00045 | −0.0003003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00385 | 0.004 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00755 | −0.0077 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00185 | −0.0017 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00625 | 0.0061 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00025 | −0.0004003 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00035 | −0.0005003 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00715 | 0.007 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00305 | −0.0029 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00885 | 0.0087 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00785 | 0.0077 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00515 | 0.0053 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00055 | −0.0004003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00945 | 0.0096 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00245 | −0.0023 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00635 | −0.0062 | pass | agree by +0.1496 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00615 | −0.006 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00455 | −0.0047 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00045 | 0.0002997 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00355 | 0.0037 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00095 | −0.0008003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00215 | 0.0023 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00335 | 0.0035 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00175 | 0.0019 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00195 | −0.0018 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.01215 | 0.0123 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00885 | 0.0087 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.01611 | 0.01614 | pass | agree by +0.0272 mV, within ±1.8 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.001232 | 0.00127 | pass | agree by +0.0372 mV, within ±0.3 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.004959 | 0.004955 | pass | agree by -0.0033 mV, within ±0.5 mV (40 samples) |
| tt | 27 | 1.00 | None | 0.00495 | 0.0051 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00145 | −0.0013 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00505 | 0.0049 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00795 | −0.0078 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00105 | −0.0009003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00485 | −0.0047 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00115 | 0.0013 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 5e−05 | 0.0001997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00205 | −0.0019 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00685 | 0.0067 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00885 | 0.009 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00355 | 0.004 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01765 | −0.0175 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00665 | 0.0065 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00745 | 0.0073 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00465 | −0.0048 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00085 | −0.0007003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01845 | 0.0177 | pass | agree by -0.7503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00605 | 0.0059 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00745 | 0.007 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00195 | 0.0018 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00095 | −0.0005003 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00515 | 0.005 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00485 | 0.0047 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.02565 | 0.0252 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01285 | 0.0127 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.02225 | 0.0218 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00225 | 0.0024 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01385 | −0.0137 | pass | agree by +0.1496 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00765 | −0.0075 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00425 | −0.0047 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00355 | 0.0034 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00295 | −0.0028 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00755 | 0.0074 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00205 | 0.0019 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00215 | 0.0026 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00575 | 0.0059 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00415 | 0.0043 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.02125 | 0.0214 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01205 | 0.0116 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.02999 | 0.02955 | pass | agree by -0.4365 mV, within ±1.8 mV (40 samples) |
| tt | 27 | 1.00 | None | 0.003495 | 0.003472 | pass | agree by -0.0228 mV, within ±0.3 mV (40 samples) |
| tt | 27 | 1.00 | None | 0.008831 | 0.008693 | pass | agree by -0.1379 mV, within ±0.5 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.00525 | 0.0051 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00315 | −0.003 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00555 | −0.0057 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00435 | −0.0042 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00115 | −0.0013 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00505 | 0.0052 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00275 | 0.0029 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00015 | −9e−08 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00355 | 0.0034 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00275 | 0.0029 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00505 | 0.0052 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00785 | −0.008 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00015 | −9e−08 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00385 | 0.0037 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00765 | −0.0078 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00175 | −0.0016 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00695 | 0.0068 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00045 | −0.0003001 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00025 | 9.991e−05 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00725 | 0.0071 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00315 | −0.003 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00905 | 0.0089 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00765 | 0.0075 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00615 | 0.0063 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00015 | 0.0002999 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.01015 | 0.01 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00245 | −0.0023 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00655 | −0.0064 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00655 | −0.0064 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00455 | −0.0047 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00025 | 0.0003999 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00065 | −0.0005001 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00235 | 0.0022 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00335 | 0.0035 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00185 | 0.002 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00195 | −0.0018 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.01265 | 0.0128 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00915 | 0.009 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.0167 | 0.01665 | pass | agree by -0.0427 mV, within ±1.8 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.001323 | 0.001352 | pass | agree by +0.0299 mV, within ±0.3 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.005124 | 0.0051 | pass | agree by -0.0242 mV, within ±0.5 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.00385 | 0.004 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00125 | −0.0011 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00585 | 0.0057 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00815 | −0.008 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00125 | −0.0011 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00555 | −0.0057 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00065 | 0.0007999 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −5e−05 | 9.991e−05 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00305 | −0.0029 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00725 | 0.0071 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00935 | 0.0095 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00375 | 0.0039 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01905 | −0.0189 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00755 | 0.0074 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00735 | 0.0072 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00475 | −0.0049 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00075 | −0.0006001 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.02075 | 0.02 | pass | agree by -0.7501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00585 | 0.0057 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00895 | 0.0085 | pass | agree by -0.4501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00235 | 0.0022 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00165 | −0.0012 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00575 | 0.0056 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00445 | 0.0043 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.02805 | 0.0279 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01465 | 0.0145 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.02395 | 0.0235 | pass | agree by -0.4500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00205 | 0.0022 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01445 | −0.0143 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00905 | −0.0089 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00425 | −0.0044 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00315 | 0.0033 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00385 | −0.0034 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00825 | 0.0084 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00245 | 0.0023 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00175 | 0.0022 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00595 | 0.0061 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00395 | 0.0041 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.02245 | 0.0226 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01325 | 0.0128 | pass | agree by -0.4500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.03249 | 0.0321 | pass | agree by -0.3817 mV, within ±1.8 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.003662 | 0.003662 | pass | agree by -0.0001 mV, within ±0.3 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.009608 | 0.009481 | pass | agree by -0.1272 mV, within ±0.5 mV (40 samples) |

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

offset independent extracted:

| corner | T °C | vcm V | vid | reported | independent | verdict | why |
|---|---|---|---|---|---|---|---|
| ff | −40 | 0.70 | None | 0.00555 | 0.005399 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00895 | 0.009099 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00095 | 0.001099 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00305 | 0.002899 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00355 | −0.003701 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −5e−05 | −0.0002008 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00765 | −0.007801 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00105 | −0.0009008 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00245 | 0.002599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00485 | 0.004699 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00085 | −0.0007008 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00235 | 0.002499 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00695 | 0.006799 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00235 | 0.002199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00325 | −0.003401 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00415 | 0.004299 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00265 | −0.002801 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00715 | −0.007301 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00175 | 0.001599 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00625 | −0.006401 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.01135 | −0.0115 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00775 | 0.007899 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00045 | 0.0002992 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00495 | −0.005101 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00935 | 0.009199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00195 | −0.002101 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00055 | −0.0007008 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00905 | 0.008899 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00015 | −0.0003008 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00095 | −0.0008008 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00065 | −0.0008008 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00235 | 0.002199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00025 | 0.0003992 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00025 | 0.0003991 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00225 | −0.002101 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00545 | 0.005599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00335 | 0.003199 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00745 | 0.007599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.00345 | 0.003599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | −0.00605 | −0.006201 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 0.70 | None | 0.01543 | 0.01553 | pass | agree by +0.0936 mV, within ±1.8 mV (40 samples) |
| ff | −40 | 0.70 | None | 0.00078 | 0.0007417 | pass | agree by -0.0383 mV, within ±0.3 mV (40 samples) |
| ff | −40 | 0.70 | None | 0.004885 | 0.004929 | pass | agree by +0.0440 mV, within ±0.5 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.01365 | 0.0135 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01405 | 0.0139 | pass | agree by -0.1509 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00385 | 0.003999 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00405 | 0.004199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01055 | −0.0101 | pass | agree by +0.4492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00385 | 0.003999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01385 | −0.0137 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00145 | 0.001599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00105 | 0.001199 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.02085 | 0.0207 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00795 | 0.008099 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00745 | 0.007599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01455 | 0.0144 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00905 | −0.008901 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.02235 | −0.0219 | pass | agree by +0.4492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00915 | 0.009299 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00385 | −0.003701 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01015 | −0.01 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00215 | −0.002001 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01425 | −0.0138 | pass | agree by +0.4492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01825 | −0.0181 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00585 | 0.005999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00915 | 0.008999 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01465 | −0.0145 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00985 | 0.009999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.01145 | −0.011 | pass | agree by +0.4492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00245 | 0.002599 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00485 | 0.004999 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00765 | −0.007501 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00495 | 0.005099 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00495 | −0.004801 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00165 | 0.001799 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00265 | 0.002499 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00655 | −0.006401 | pass | agree by +0.1491 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00535 | −0.005201 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.01525 | 0.0151 | pass | agree by -0.1508 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00155 | 0.001699 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00955 | 0.009699 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.00895 | 0.009099 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | −0.00945 | −0.009301 | pass | agree by +0.1492 mV, within ±1.4 mV |
| ff | −40 | 1.00 | None | 0.03109 | 0.03089 | pass | agree by -0.2041 mV, within ±1.8 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.0003525 | 0.0004792 | pass | agree by +0.1267 mV, within ±0.3 mV (40 samples) |
| ff | −40 | 1.00 | None | 0.01025 | 0.01014 | pass | agree by -0.1103 mV, within ±0.5 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.00635 | 0.006199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00915 | 0.009299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00095 | 0.001099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00305 | 0.002899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00385 | −0.003701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00025 | 0.0003995 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00805 | −0.007901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00095 | −0.0008005 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00255 | 0.002699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00575 | 0.005899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00015 | −5.7e−07 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00255 | 0.002699 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00735 | 0.007199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00175 | 0.001899 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00405 | −0.004201 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00465 | 0.004799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00275 | −0.002601 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00725 | −0.007401 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00185 | 0.001699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00685 | −0.006701 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.01195 | −0.0118 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00775 | 0.007899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00075 | 0.0008995 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00545 | −0.005601 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00955 | 0.009699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00245 | −0.002301 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00015 | −0.0003005 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00885 | 0.008699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00085 | −0.0007006 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00015 | −5.55e−07 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00065 | −0.0008005 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00245 | 0.002599 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00035 | 0.0004994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00015 | −5.85e−07 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00255 | −0.002701 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00605 | 0.006199 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00775 | 0.007899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.00395 | 0.004099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | −0.00635 | −0.006501 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 0.70 | None | 0.01621 | 0.01629 | pass | agree by +0.0818 mV, within ±1.8 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.0008175 | 0.0008619 | pass | agree by +0.0444 mV, within ±0.3 mV (40 samples) |
| ff | 27 | 0.70 | None | 0.005129 | 0.005142 | pass | agree by +0.0125 mV, within ±0.5 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.01625 | 0.0161 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01505 | 0.0149 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00365 | 0.003799 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00435 | 0.004199 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01155 | −0.0114 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00475 | 0.004899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01515 | −0.015 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00125 | 0.001699 | pass | agree by +0.4495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00115 | 0.001299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.02355 | 0.0231 | pass | agree by -0.4505 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00945 | 0.009599 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00755 | 0.007699 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01615 | 0.016 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01045 | −0.0103 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.02455 | −0.0241 | pass | agree by +0.4495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01035 | 0.0102 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00415 | −0.004001 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01035 | −0.0102 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00205 | −0.001901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01595 | −0.0155 | pass | agree by +0.4494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.02015 | −0.0197 | pass | agree by +0.4494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00555 | 0.005699 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01035 | 0.0102 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01575 | −0.0156 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01025 | 0.0104 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01325 | −0.0128 | pass | agree by +0.4495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00335 | 0.003499 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00485 | 0.004699 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01015 | −0.009701 | pass | agree by +0.4494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00685 | 0.006999 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00455 | −0.004701 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00185 | 0.001999 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00275 | 0.002599 | pass | agree by -0.1506 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00705 | −0.006901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.00565 | −0.005501 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01665 | 0.0165 | pass | agree by -0.1505 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00145 | 0.0016 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.00995 | 0.0101 | pass | agree by +0.1495 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.01005 | 0.0102 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | −0.01015 | −0.01 | pass | agree by +0.1494 mV, within ±1.4 mV |
| ff | 27 | 1.00 | None | 0.03445 | 0.03411 | pass | agree by -0.3393 mV, within ±1.8 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.0004125 | 0.0005169 | pass | agree by +0.1044 mV, within ±0.3 mV (40 samples) |
| ff | 27 | 1.00 | None | 0.01135 | 0.0112 | pass | agree by -0.1479 mV, within ±0.5 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.00685 | 0.0067 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00925 | 0.0091 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00095 | 0.0011 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00295 | 0.0031 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00385 | −0.004 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00065 | 0.0004997 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00815 | −0.008 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00065 | −0.0005003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00275 | 0.0029 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00665 | 0.0065 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00065 | 0.0007997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00295 | 0.0031 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00775 | 0.0076 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00115 | 0.0009997 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00485 | −0.005 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00505 | 0.0049 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00285 | −0.0027 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00725 | −0.0074 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00195 | 0.0021 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00735 | −0.0072 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.01225 | −0.0124 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00795 | 0.0081 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00105 | 0.0008997 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00595 | −0.0061 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00975 | 0.0096 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00015 | 0.0002997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00855 | 0.0084 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00125 | −0.0011 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00045 | 0.0005997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00085 | −0.001 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00275 | 0.0026 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00055 | 0.0003996 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −5e−05 | 9.963e−05 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00295 | −0.0031 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00675 | 0.0069 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00345 | 0.0033 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00815 | 0.0083 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.00425 | 0.0044 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | −0.00665 | −0.0065 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 0.70 | None | 0.01692 | 0.01689 | pass | agree by -0.0269 mV, within ±1.8 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.0008925 | 0.0008922 | pass | agree by -0.0003 mV, within ±0.3 mV (40 samples) |
| ff | 85 | 0.70 | None | 0.005342 | 0.005333 | pass | agree by -0.0089 mV, within ±0.5 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.01825 | 0.0181 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01555 | 0.0154 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00325 | 0.0034 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00425 | 0.0044 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01225 | −0.0121 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00575 | 0.0056 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01585 | −0.0157 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00125 | 0.0017 | pass | agree by +0.4497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00145 | 0.0016 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.02625 | 0.0261 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01115 | 0.0113 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00795 | 0.0081 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01805 | 0.0179 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01215 | −0.012 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.02625 | −0.0261 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01145 | 0.0113 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00445 | −0.0043 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01035 | −0.0105 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00175 | −0.0016 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01785 | −0.0177 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.02145 | −0.0213 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00575 | 0.0059 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01125 | 0.0111 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01675 | −0.0166 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01045 | 0.0106 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01455 | −0.0141 | pass | agree by +0.4497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00435 | 0.0042 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00455 | 0.0044 | pass | agree by -0.1504 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01185 | −0.0114 | pass | agree by +0.4496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00845 | 0.0086 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00465 | −0.0048 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00235 | 0.0025 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00325 | 0.0034 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00715 | −0.007 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.00645 | −0.0066 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01855 | 0.0184 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.00165 | 0.0018 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01055 | 0.0107 | pass | agree by +0.1497 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.01075 | 0.0109 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | −0.01075 | −0.0106 | pass | agree by +0.1496 mV, within ±1.4 mV |
| ff | 85 | 1.00 | None | 0.03758 | 0.03741 | pass | agree by -0.1695 mV, within ±1.8 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.00055 | 0.0006247 | pass | agree by +0.0747 mV, within ±0.3 mV (40 samples) |
| ff | 85 | 1.00 | None | 0.01234 | 0.01226 | pass | agree by -0.0814 mV, within ±0.5 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.00495 | 0.0048 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00895 | 0.0088 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00095 | 0.0011 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00305 | 0.0029 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00345 | −0.0033 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00025 | −0.0004001 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00755 | −0.0074 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00135 | −0.0012 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00235 | 0.0025 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00405 | 0.0042 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00155 | −0.0014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00205 | 0.0022 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00665 | 0.0065 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00285 | 0.0027 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00245 | −0.0023 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00385 | 0.004 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00265 | −0.0025 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00695 | −0.0071 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00175 | 0.0016 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00585 | −0.0057 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.01105 | −0.0109 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00765 | 0.0078 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00025 | 9.984e−05 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00445 | −0.0046 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00915 | 0.0093 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00175 | −0.0016 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00085 | −0.0007002 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00935 | 0.0092 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00025 | 0.0003998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00155 | −0.0017 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00055 | −0.0007002 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00215 | 0.002 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00025 | 9.977e−05 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00055 | 0.0006998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00175 | −0.0019 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00495 | 0.0051 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00715 | 0.007 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.00305 | 0.0032 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | −0.00575 | −0.0059 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 0.70 | None | 0.01494 | 0.01488 | pass | agree by -0.0601 mV, within ±1.8 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.000745 | 0.0007523 | pass | agree by +0.0073 mV, within ±0.3 mV (40 samples) |
| ss | −40 | 0.70 | None | 0.004732 | 0.004709 | pass | agree by -0.0225 mV, within ±0.5 mV (40 samples) |
| ss | −40 | 1.00 | None | 0.01275 | 0.0126 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01395 | 0.0138 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00335 | 0.0035 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00395 | 0.0041 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01105 | −0.0109 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00335 | 0.0035 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01415 | −0.014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00045 | −1.5e−07 | pass | agree by +0.4499 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00025 | 0.0003998 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.02075 | 0.0206 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00615 | 0.0063 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00635 | 0.0065 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01485 | 0.0147 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00905 | −0.0089 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.02175 | −0.0216 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00845 | 0.0083 | pass | agree by -0.1503 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00425 | −0.0041 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00975 | −0.0099 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00275 | −0.0026 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01455 | −0.0144 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01815 | −0.018 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00495 | 0.0051 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00935 | 0.0092 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01415 | −0.014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00885 | 0.009 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.01195 | −0.0115 | pass | agree by +0.4498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00205 | 0.0019 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00515 | 0.005 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00725 | −0.0071 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00295 | 0.0031 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00515 | −0.005 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00085 | 0.0009999 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00265 | 0.0025 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00645 | −0.0063 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00455 | −0.0047 | pass | agree by -0.1502 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.01475 | 0.0146 | pass | agree by -0.1501 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00135 | 0.0015 | pass | agree by +0.1499 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00825 | 0.0084 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.00765 | 0.0078 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | −0.00895 | −0.0088 | pass | agree by +0.1498 mV, within ±1.4 mV |
| ss | −40 | 1.00 | None | 0.02997 | 0.02974 | pass | agree by -0.2306 mV, within ±1.8 mV (40 samples) |
| ss | −40 | 1.00 | None | −3.5e−05 | 3.981e−05 | pass | agree by +0.0748 mV, within ±0.3 mV (40 samples) |
| ss | −40 | 1.00 | None | 0.009978 | 0.0099 | pass | agree by -0.0785 mV, within ±0.5 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.00545 | 0.0056 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00905 | 0.0092 | pass | agree by +0.1500 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00095 | 0.0011 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00305 | 0.0029 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00375 | −0.0036 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00015 | 1.5e−07 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00775 | −0.0079 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00135 | −0.0012 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00235 | 0.0022 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00495 | 0.0048 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00115 | −0.0009999 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00215 | 0.0023 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00715 | 0.007 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00315 | −0.0033 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00415 | 0.0043 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00705 | −0.0072 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00165 | 0.0018 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00635 | −0.0062 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.01145 | −0.0113 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00755 | 0.0077 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00065 | 0.0005001 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00485 | −0.005 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00915 | 0.0093 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00215 | −0.0023 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00055 | −0.0006998 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00915 | 0.0093 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00015 | −0.0002999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00125 | −0.0011 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00065 | −0.0007999 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00215 | 0.0023 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00035 | 0.0002001 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00035 | 0.0002001 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00195 | −0.0021 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00545 | 0.0056 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00725 | 0.0074 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | −0.00595 | −0.0061 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 0.70 | None | 0.01538 | 0.01554 | pass | agree by +0.1603 mV, within ±1.8 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.0007325 | 0.0007551 | pass | agree by +0.0226 mV, within ±0.3 mV (40 samples) |
| ss | 27 | 0.70 | None | 0.004883 | 0.004929 | pass | agree by +0.0459 mV, within ±0.5 mV (40 samples) |
| ss | 27 | 1.00 | None | 0.01425 | 0.0141 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01445 | 0.0143 | pass | agree by -0.1500 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00315 | 0.0033 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00395 | 0.0041 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01175 | −0.0116 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00385 | 0.004 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01495 | −0.0148 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00065 | −0.0001998 | pass | agree by +0.4502 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00015 | 0.0003001 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.02245 | 0.0223 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00695 | 0.0071 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00635 | 0.0065 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01605 | 0.0159 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01015 | −0.01 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.02315 | −0.023 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00915 | 0.009 | pass | agree by -0.1500 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00455 | −0.0044 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00995 | −0.0098 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00275 | −0.0026 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01585 | −0.0154 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01925 | −0.0191 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00465 | 0.0048 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01005 | 0.0099 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01495 | −0.0148 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00885 | 0.009 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.01325 | −0.0128 | pass | agree by +0.4501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00245 | 0.0026 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00505 | 0.0049 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00865 | −0.0085 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00385 | 0.004 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00515 | −0.0053 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00085 | 0.001 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00275 | 0.0029 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00675 | −0.0066 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00485 | −0.005 | pass | agree by -0.1499 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.01575 | 0.0156 | pass | agree by -0.1498 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00115 | 0.0013 | pass | agree by +0.1502 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00835 | 0.0085 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.00795 | 0.0081 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | −0.00945 | −0.0093 | pass | agree by +0.1501 mV, within ±1.4 mV |
| ss | 27 | 1.00 | None | 0.03207 | 0.03172 | pass | agree by -0.3559 mV, within ±1.8 mV (40 samples) |
| ss | 27 | 1.00 | None | −9e−05 | 7.61e−06 | pass | agree by +0.0976 mV, within ±0.3 mV (40 samples) |
| ss | 27 | 1.00 | None | 0.01066 | 0.01057 | pass | agree by -0.0912 mV, within ±0.5 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.00605 | 0.0059 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00915 | 0.0093 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00085 | 0.001 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00305 | 0.0029 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00395 | −0.0038 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 5e−05 | 0.0002004 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00805 | −0.0079 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00135 | −0.0012 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00235 | 0.0025 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00565 | 0.0058 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00075 | −0.0005997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00755 | 0.0074 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00185 | 0.0017 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00375 | −0.0039 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00445 | 0.0046 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00285 | −0.0027 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00715 | −0.0073 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00165 | 0.0018 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00685 | −0.0067 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.01185 | −0.0117 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00755 | 0.0077 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00085 | 0.001 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00525 | −0.0054 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00925 | 0.0094 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00255 | −0.0024 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00035 | −0.0001996 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00905 | 0.0089 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00065 | −0.0004997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00075 | −0.0005997 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00065 | −0.0007997 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00045 | 0.0003003 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00015 | 0.0003003 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00225 | −0.0024 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00595 | 0.0061 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00735 | 0.0075 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.00345 | 0.0036 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | −0.00615 | −0.0063 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 0.70 | None | 0.01591 | 0.01601 | pass | agree by +0.0934 mV, within ±1.8 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.0007325 | 0.0007928 | pass | agree by +0.0603 mV, within ±0.3 mV (40 samples) |
| ss | 85 | 0.70 | None | 0.00506 | 0.005071 | pass | agree by +0.0110 mV, within ±0.5 mV (40 samples) |
| ss | 85 | 1.00 | None | 0.01575 | 0.0156 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01485 | 0.0147 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00295 | 0.0031 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00395 | 0.0041 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01195 | −0.0118 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00445 | 0.0046 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01545 | −0.0153 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00065 | −0.0001996 | pass | agree by +0.4504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00035 | 0.0005003 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.02385 | 0.0237 | pass | agree by -0.1496 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00795 | 0.0081 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00635 | 0.0068 | pass | agree by +0.4504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01685 | 0.0167 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01075 | −0.0106 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.02395 | −0.0238 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00985 | 0.01 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00465 | −0.0045 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00995 | −0.0101 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00245 | −0.0023 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01675 | −0.0166 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.02025 | −0.0201 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00475 | 0.0049 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01055 | 0.0104 | pass | agree by -0.1496 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01545 | −0.0153 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00915 | 0.0093 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.01395 | −0.0138 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00305 | 0.0032 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00505 | 0.0049 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00995 | −0.0098 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00495 | 0.0051 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00485 | −0.005 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00115 | 0.0013 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00285 | 0.0027 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00685 | −0.0067 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00515 | −0.0053 | pass | agree by -0.1497 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.01655 | 0.0167 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00125 | 0.0014 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00875 | 0.0089 | pass | agree by +0.1504 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.00855 | 0.0087 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | −0.00985 | −0.0097 | pass | agree by +0.1503 mV, within ±1.4 mV |
| ss | 85 | 1.00 | None | 0.03362 | 0.03358 | pass | agree by -0.0384 mV, within ±1.8 mV (40 samples) |
| ss | 85 | 1.00 | None | 2.25e−05 | 0.0001128 | pass | agree by +0.0903 mV, within ±0.3 mV (40 samples) |
| ss | 85 | 1.00 | None | 0.0112 | 0.01116 | pass | agree by -0.0429 mV, within ±0.5 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.00515 | 0.004999 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00895 | 0.008799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00095 | 0.001099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00305 | 0.002899 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00355 | −0.003401 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00025 | −0.0001005 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00755 | −0.007701 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00125 | −0.001101 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00235 | 0.002499 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00445 | 0.0043 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00135 | −0.001201 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00215 | 0.002299 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00675 | 0.006599 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00255 | 0.002699 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00275 | −0.002901 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00395 | 0.004099 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00265 | −0.002801 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00705 | −0.007201 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00175 | 0.001599 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00605 | −0.005901 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.01115 | −0.011 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00765 | 0.0078 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00035 | 0.0001995 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00465 | −0.004801 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00925 | 0.009099 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00185 | −0.001701 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00075 | −0.0006005 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00925 | 0.009099 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00015 | −5.55e−07 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00135 | −0.001201 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00065 | −0.0005005 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00215 | 0.0023 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00025 | 0.0003994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00045 | 0.0002994 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00195 | −0.002101 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00525 | 0.005099 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00725 | 0.007399 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.00325 | 0.003099 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | −0.00585 | −0.006001 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 0.70 | None | 0.01513 | 0.01506 | pass | agree by -0.0645 mV, within ±1.8 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.00075 | 0.000742 | pass | agree by -0.0080 mV, within ±0.3 mV (40 samples) |
| tt | −40 | 0.70 | None | 0.004792 | 0.004774 | pass | agree by -0.0188 mV, within ±0.5 mV (40 samples) |
| tt | −40 | 1.00 | None | 0.01285 | 0.0127 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01395 | 0.0138 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00355 | 0.003699 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00395 | 0.003799 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01085 | −0.0104 | pass | agree by +0.4494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00345 | 0.003599 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01395 | −0.0138 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00045 | 0.0008995 | pass | agree by +0.4495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00055 | 0.0006994 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.02075 | 0.0203 | pass | agree by -0.4505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00695 | 0.007099 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00695 | 0.007099 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01465 | 0.0142 | pass | agree by -0.4506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00925 | −0.008801 | pass | agree by +0.4495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.02205 | −0.0219 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00865 | 0.008499 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00415 | −0.004001 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01005 | −0.0102 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00255 | −0.002401 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01445 | −0.014 | pass | agree by +0.4494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01805 | −0.0179 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00535 | 0.0055 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00925 | 0.009099 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01445 | −0.0143 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00915 | 0.009299 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.01165 | −0.0112 | pass | agree by +0.4495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00215 | 0.001999 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00485 | 0.004699 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00725 | −0.006801 | pass | agree by +0.4495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00375 | 0.003899 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00525 | −0.005101 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00115 | 0.0013 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00265 | 0.002499 | pass | agree by -0.1506 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00655 | −0.006401 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00505 | −0.005201 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.01495 | 0.0148 | pass | agree by -0.1505 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00145 | 0.0016 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00885 | 0.008999 | pass | agree by +0.1495 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.00815 | 0.008299 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | −0.00925 | −0.009101 | pass | agree by +0.1494 mV, within ±1.4 mV |
| tt | −40 | 1.00 | None | 0.03031 | 0.02998 | pass | agree by -0.3279 mV, within ±1.8 mV (40 samples) |
| tt | −40 | 1.00 | None | 9e−05 | 0.000172 | pass | agree by +0.0820 mV, within ±0.3 mV (40 samples) |
| tt | −40 | 1.00 | None | 0.01007 | 0.009937 | pass | agree by -0.1366 mV, within ±0.5 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.00585 | 0.0057 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00915 | 0.009 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00095 | 0.0011 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00305 | 0.0029 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00375 | −0.0039 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 5e−05 | −0.0001002 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00795 | −0.0078 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00125 | −0.0011 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00235 | 0.0025 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00535 | 0.0052 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00075 | −0.0006003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00235 | 0.0025 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00735 | 0.0072 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00205 | 0.0019 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00355 | −0.0037 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00435 | 0.0045 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00715 | −0.0073 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00165 | 0.0018 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00665 | −0.0065 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.01165 | −0.0115 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00765 | 0.0078 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00075 | 0.0005998 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00515 | −0.0053 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00925 | 0.0094 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00235 | −0.0022 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00045 | −0.0003002 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00905 | 0.0089 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00045 | −0.0006003 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00085 | −0.0007003 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00065 | −0.0008003 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00225 | 0.0024 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00035 | 0.0004997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00025 | 9.97e−05 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00225 | −0.0024 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00575 | 0.0059 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00325 | 0.0034 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00745 | 0.0076 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.00345 | 0.0036 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | −0.00615 | −0.0063 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 0.70 | None | 0.01575 | 0.01577 | pass | agree by +0.0206 mV, within ±1.8 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.000755 | 0.0007697 | pass | agree by +0.0147 mV, within ±0.3 mV (40 samples) |
| tt | 27 | 0.70 | None | 0.005 | 0.005002 | pass | agree by +0.0020 mV, within ±0.5 mV (40 samples) |
| tt | 27 | 1.00 | None | 0.01495 | 0.0148 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01465 | 0.0145 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00325 | 0.0034 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00405 | 0.0042 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01165 | −0.0112 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00415 | 0.0043 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01495 | −0.0148 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00015 | 0.0005998 | pass | agree by +0.4498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00055 | 0.0006997 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.02285 | 0.0224 | pass | agree by -0.4502 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00805 | 0.0082 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00685 | 0.007 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01605 | 0.0156 | pass | agree by -0.4503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01035 | −0.0102 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.02365 | −0.0235 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00955 | 0.0094 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00445 | −0.0043 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01025 | −0.0101 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00245 | −0.0023 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01595 | −0.0155 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01965 | −0.0192 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00515 | 0.0053 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01015 | 0.01 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01525 | −0.0151 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00935 | 0.0095 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.01325 | −0.0128 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00285 | 0.0027 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00485 | 0.0047 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00925 | −0.0088 | pass | agree by +0.4497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00515 | 0.0053 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00495 | −0.0048 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00125 | 0.0014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00265 | 0.0028 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00695 | −0.0068 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00535 | −0.0055 | pass | agree by -0.1503 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.01615 | 0.016 | pass | agree by -0.1502 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00125 | 0.0014 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00905 | 0.0092 | pass | agree by +0.1498 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.00885 | 0.009 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | −0.00975 | −0.0096 | pass | agree by +0.1497 mV, within ±1.4 mV |
| tt | 27 | 1.00 | None | 0.03288 | 0.03254 | pass | agree by -0.3448 mV, within ±1.8 mV (40 samples) |
| tt | 27 | 1.00 | None | 9.25e−05 | 0.0001972 | pass | agree by +0.1047 mV, within ±0.3 mV (40 samples) |
| tt | 27 | 1.00 | None | 0.01093 | 0.01078 | pass | agree by -0.1499 mV, within ±0.5 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.00645 | 0.0063 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00915 | 0.0093 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00085 | 0.0009999 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00295 | 0.0031 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00385 | −0.004 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00035 | 0.0002 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00815 | −0.008 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00115 | −0.001 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00255 | 0.0027 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00605 | 0.0062 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00025 | −0.0001 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00245 | 0.0026 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00765 | 0.0075 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00155 | 0.0017 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00415 | −0.0043 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00475 | 0.0049 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00285 | −0.0027 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00715 | −0.0073 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00185 | 0.002 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00715 | −0.007 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.01205 | −0.0122 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00765 | 0.0078 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00095 | 0.0008 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00545 | −0.0056 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00935 | 0.0095 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00275 | −0.0026 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00015 | 0 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00895 | 0.0088 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00095 | −0.0011 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00025 | −0.0001 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00065 | −0.0008 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00245 | 0.0026 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00045 | 0.0002999 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00015 | −7.5e−08 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00255 | −0.0027 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00625 | 0.0064 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00335 | 0.0032 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00765 | 0.0078 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.00375 | 0.0039 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | −0.00635 | −0.0065 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 0.70 | None | 0.0163 | 0.01646 | pass | agree by +0.1549 mV, within ±1.8 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.0007925 | 0.000815 | pass | agree by +0.0225 mV, within ±0.3 mV (40 samples) |
| tt | 85 | 0.70 | None | 0.005171 | 0.005215 | pass | agree by +0.0441 mV, within ±0.5 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.01685 | 0.0167 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01505 | 0.0149 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00305 | 0.0032 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00405 | 0.0042 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01195 | −0.0118 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00505 | 0.0049 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01565 | −0.0152 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00015 | 0.0006 | pass | agree by +0.4500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00095 | 0.0011 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.02475 | 0.0243 | pass | agree by -0.4500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00935 | 0.0095 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00695 | 0.0071 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01715 | 0.017 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01125 | −0.0111 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.02475 | −0.0246 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01065 | 0.0105 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00455 | −0.0044 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01015 | −0.01 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00195 | −0.0018 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01715 | −0.0167 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.02085 | −0.0204 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00515 | 0.0053 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01065 | 0.0105 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01595 | −0.0158 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00985 | 0.01 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01425 | −0.0138 | pass | agree by +0.4500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00365 | 0.0035 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00485 | 0.0047 | pass | agree by -0.1501 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01085 | −0.0104 | pass | agree by +0.4499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00655 | 0.0067 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00465 | −0.0048 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00165 | 0.0018 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00285 | 0.003 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00695 | −0.0068 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.00575 | −0.0059 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.01725 | 0.0171 | pass | agree by -0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00145 | 0.0016 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00965 | 0.0098 | pass | agree by +0.1500 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.00945 | 0.0096 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | −0.01025 | −0.0101 | pass | agree by +0.1499 mV, within ±1.4 mV |
| tt | 85 | 1.00 | None | 0.0352 | 0.03487 | pass | agree by -0.3293 mV, within ±1.8 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.0002525 | 0.00035 | pass | agree by +0.0975 mV, within ±0.3 mV (40 samples) |
| tt | 85 | 1.00 | None | 0.01165 | 0.01151 | pass | agree by -0.1423 mV, within ±0.5 mV (40 samples) |

## Offset Monte Carlo

The offset bench's population at each condition: |mean| + 3σ (the offset row's figure), the signed mean and the sample σ (n − 1) of the trip points, the sample count and the seeds (`setseed` per sample; models `libs.tech/combined/sky130.lib.spice <corner>_mm`).

| view | corner | T °C | vcm V | \|mean\| + 3σ mV | mean mV | σ mV | samples | seeds |
|---|---|---|---|---|---|---|---|---|
| schematic | ff | −40 | 0.7 | 15.9 | 1.215 | 4.894 | 40 | 1 to 40 |
| schematic | ff | −40 | 1 | 27.91 | 3.33 | 8.195 | 40 | 1 to 40 |
| schematic | ff | 27 | 0.7 | 16.53 | 1.323 | 5.071 | 40 | 1 to 40 |
| schematic | ff | 27 | 1 | 31.36 | 3.595 | 9.254 | 40 | 1 to 40 |
| schematic | ff | 85 | 0.7 | 17.11 | 1.485 | 5.208 | 40 | 1 to 40 |
| schematic | ff | 85 | 1 | 34.98 | 3.96 | 10.34 | 40 | 1 to 40 |
| schematic | ss | −40 | 0.7 | 15.53 | 1.06 | 4.823 | 40 | 1 to 40 |
| schematic | ss | −40 | 1 | 27.69 | 3.29 | 8.134 | 40 | 1 to 40 |
| schematic | ss | 27 | 0.7 | 15.89 | 1.16 | 4.91 | 40 | 1 to 40 |
| schematic | ss | 27 | 1 | 29.49 | 3.397 | 8.697 | 40 | 1 to 40 |
| schematic | ss | 85 | 0.7 | 16.31 | 1.24 | 5.024 | 40 | 1 to 40 |
| schematic | ss | 85 | 1 | 31.19 | 3.493 | 9.232 | 40 | 1 to 40 |
| schematic | tt | −40 | 0.7 | 15.68 | 1.135 | 4.848 | 40 | 1 to 40 |
| schematic | tt | −40 | 1 | 27.38 | 3.33 | 8.016 | 40 | 1 to 40 |
| schematic | tt | 27 | 0.7 | 16.11 | 1.232 | 4.959 | 40 | 1 to 40 |
| schematic | tt | 27 | 1 | 29.99 | 3.495 | 8.831 | 40 | 1 to 40 |
| schematic | tt | 85 | 0.7 | 16.7 | 1.323 | 5.124 | 40 | 1 to 40 |
| schematic | tt | 85 | 1 | 32.49 | 3.663 | 9.608 | 40 | 1 to 40 |
| extracted | ff | −40 | 0.7 | 15.43 | 0.78 | 4.885 | 40 | 1 to 40 |
| extracted | ff | −40 | 1 | 31.09 | 0.3525 | 10.25 | 40 | 1 to 40 |
| extracted | ff | 27 | 0.7 | 16.21 | 0.8175 | 5.129 | 40 | 1 to 40 |
| extracted | ff | 27 | 1 | 34.45 | 0.4125 | 11.35 | 40 | 1 to 40 |
| extracted | ff | 85 | 0.7 | 16.92 | 0.8925 | 5.342 | 40 | 1 to 40 |
| extracted | ff | 85 | 1 | 37.58 | 0.55 | 12.34 | 40 | 1 to 40 |
| extracted | ss | −40 | 0.7 | 14.94 | 0.745 | 4.732 | 40 | 1 to 40 |
| extracted | ss | −40 | 1 | 29.97 | −0.035 | 9.978 | 40 | 1 to 40 |
| extracted | ss | 27 | 0.7 | 15.38 | 0.7325 | 4.883 | 40 | 1 to 40 |
| extracted | ss | 27 | 1 | 32.07 | −0.09 | 10.66 | 40 | 1 to 40 |
| extracted | ss | 85 | 0.7 | 15.91 | 0.7325 | 5.06 | 40 | 1 to 40 |
| extracted | ss | 85 | 1 | 33.62 | 0.0225 | 11.2 | 40 | 1 to 40 |
| extracted | tt | −40 | 0.7 | 15.13 | 0.75 | 4.792 | 40 | 1 to 40 |
| extracted | tt | −40 | 1 | 30.31 | 0.09 | 10.07 | 40 | 1 to 40 |
| extracted | tt | 27 | 0.7 | 15.75 | 0.755 | 5 | 40 | 1 to 40 |
| extracted | tt | 27 | 1 | 32.88 | 0.0925 | 10.93 | 40 | 1 to 40 |
| extracted | tt | 85 | 0.7 | 16.3 | 0.7925 | 5.171 | 40 | 1 to 40 |
| extracted | tt | 85 | 1 | 35.2 | 0.2525 | 11.65 | 40 | 1 to 40 |

## τ, the regeneration time constant

τ_op = C/(gm − 1/r) at the metastable operating point; τ_fit from an exponential fit to the latch difference's growth in a transient; τ_slope from the slope of the delay against ln(1/overdrive) of the same deck (ufcimlatch.tau; Comparators in Nanometer CMOS Technology, Sections 2.1 and 2.2).

| view | corner | T °C | vcm V | τ op ps | τ fit ps | τ slope ps | fit/op | gm µS | 1/r µS | C fF |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | −40 | 0.7 | 139.9 | 158.5 | 156.3 | 1.13 | 97.63 | 3.72 | 13.14 |
| schematic | tt | −40 | 0.85 | 137.6 | 150.3 | 149.3 | 1.09 | 99.67 | 3.795 | 13.19 |
| schematic | tt | −40 | 1 | 137 | 148.2 | 148.1 | 1.08 | 100.2 | 3.815 | 13.21 |
| schematic | tt | 27 | 0.7 | 117.3 | 137.5 | 137.3 | 1.17 | 137.3 | 6 | 15.39 |
| schematic | tt | 27 | 0.85 | 115 | 128.9 | 129.2 | 1.12 | 140.5 | 6.149 | 15.45 |
| schematic | tt | 27 | 1 | 114.3 | 125.9 | 126.3 | 1.1 | 141.6 | 6.199 | 15.47 |
| schematic | tt | 85 | 0.7 | 113.7 | 135.9 | 135.5 | 1.2 | 153.5 | 8.242 | 16.51 |
| schematic | tt | 85 | 0.85 | 110.8 | 126.4 | 126.5 | 1.14 | 157.3 | 8.46 | 16.5 |
| schematic | tt | 85 | 1 | 109.9 | 122.9 | 123.1 | 1.12 | 158.7 | 8.539 | 16.5 |
| schematic | ss | −40 | 0.7 | 283.3 | 294.6 | 284.7 | 1.04 | 41.42 | 1.518 | 11.31 |
| schematic | ss | −40 | 0.85 | 279.7 | 285.8 | 279.4 | 1.02 | 42.01 | 1.538 | 11.32 |
| schematic | ss | −40 | 1 | 278.8 | 288.2 | 287.9 | 1.03 | 42.16 | 1.543 | 11.32 |
| schematic | ss | 27 | 0.7 | 164 | 186.8 | 185.3 | 1.14 | 86.38 | 3.332 | 13.62 |
| schematic | ss | 27 | 0.85 | 161.1 | 176.9 | 176.6 | 1.1 | 88.25 | 3.402 | 13.67 |
| schematic | ss | 27 | 1 | 160.3 | 173.9 | 174.3 | 1.09 | 88.83 | 3.424 | 13.69 |
| schematic | ss | 85 | 0.7 | 141.4 | 165.2 | 164.6 | 1.17 | 112.3 | 4.869 | 15.19 |
| schematic | ss | 85 | 0.85 | 138.4 | 155 | 155.1 | 1.12 | 115.1 | 4.993 | 15.23 |
| schematic | ss | 85 | 1 | 137.4 | 151.4 | 151.8 | 1.1 | 116 | 5.035 | 15.25 |
| schematic | ff | −40 | 0.7 | 97.3 | 114.1 | 114 | 1.17 | 165.8 | 7.037 | 15.44 |
| schematic | ff | −40 | 0.85 | 95.59 | 106.7 | 107.1 | 1.12 | 169.6 | 7.208 | 15.52 |
| schematic | ff | −40 | 1 | 95.08 | 104.5 | 105 | 1.1 | 170.8 | 7.261 | 15.55 |
| schematic | ff | 27 | 0.7 | 95.01 | 114.2 | 114.1 | 1.2 | 187.2 | 9.988 | 16.84 |
| schematic | ff | 27 | 0.85 | 92.82 | 106 | 106.2 | 1.14 | 191.7 | 10.24 | 16.84 |
| schematic | ff | 27 | 1 | 92.15 | 103.1 | 103.3 | 1.12 | 193.2 | 10.34 | 16.85 |
| schematic | ff | 85 | 0.7 | 98.17 | 120.4 | 120 | 1.23 | 191.4 | 13.74 | 17.45 |
| schematic | ff | 85 | 0.85 | 95.56 | 111 | 110.9 | 1.16 | 196.3 | 14.06 | 17.41 |
| schematic | ff | 85 | 1 | 94.62 | 107.5 | 106.8 | 1.14 | 198.1 | 14.19 | 17.4 |
| extracted | tt | −40 | 0.7 | 190 | 213.8 | 211.8 | 1.13 | 98.22 | 3.74 | 17.95 |
| extracted | tt | −40 | 0.85 | 186.6 | 202.4 | 201.9 | 1.08 | 100.3 | 3.816 | 18 |
| extracted | tt | −40 | 1 | 185.7 | 199.5 | 200 | 1.07 | 100.9 | 3.837 | 18.02 |
| extracted | tt | 27 | 0.7 | 152.9 | 178.6 | 178.4 | 1.17 | 138.2 | 6.038 | 20.21 |
| extracted | tt | 27 | 0.85 | 149.8 | 167.1 | 167.4 | 1.12 | 141.5 | 6.19 | 20.27 |
| extracted | tt | 27 | 1 | 148.8 | 163.2 | 163.5 | 1.1 | 142.6 | 6.241 | 20.29 |
| extracted | tt | 85 | 0.7 | 145.7 | 173.7 | 173.3 | 1.19 | 154.6 | 8.286 | 21.32 |
| extracted | tt | 85 | 0.85 | 142.1 | 161.4 | 161.4 | 1.14 | 158.5 | 8.507 | 21.31 |
| extracted | tt | 85 | 1 | 140.9 | 156.9 | 156.9 | 1.11 | 159.9 | 8.587 | 21.32 |
| extracted | ss | −40 | 0.7 | 402.4 | 417.3 | 405.7 | 1.04 | 41.54 | 1.522 | 16.1 |
| extracted | ss | −40 | 0.85 | 396.9 | 405.5 | 400.7 | 1.02 | 42.14 | 1.542 | 16.12 |
| extracted | ss | −40 | 1 | 395.6 | 406.7 | 411.1 | 1.03 | 42.29 | 1.547 | 16.12 |
| extracted | ss | 27 | 0.7 | 220.8 | 250.2 | 248.9 | 1.13 | 86.81 | 3.347 | 18.43 |
| extracted | ss | 27 | 0.85 | 216.6 | 236.4 | 236.6 | 1.09 | 88.71 | 3.418 | 18.48 |
| extracted | ss | 27 | 1 | 215.4 | 232.3 | 233.2 | 1.08 | 89.3 | 3.44 | 18.49 |
| extracted | ss | 85 | 0.7 | 185.1 | 215.6 | 215 | 1.16 | 112.9 | 4.893 | 20 |
| extracted | ss | 85 | 0.85 | 181 | 201.8 | 202 | 1.12 | 115.8 | 5.019 | 20.04 |
| extracted | ss | 85 | 1 | 179.7 | 197.1 | 196.9 | 1.1 | 116.7 | 5.062 | 20.06 |
| extracted | ff | −40 | 0.7 | 126.6 | 147.7 | 147.7 | 1.17 | 167.2 | 7.095 | 20.27 |
| extracted | ff | −40 | 0.85 | 124.2 | 138 | 138.4 | 1.11 | 171.1 | 7.268 | 20.35 |
| extracted | ff | −40 | 1 | 123.5 | 135 | 135.4 | 1.09 | 172.3 | 7.322 | 20.38 |
| extracted | ff | 27 | 0.7 | 121.1 | 144.9 | 144.9 | 1.2 | 188.9 | 10.06 | 21.65 |
| extracted | ff | 27 | 0.85 | 118.3 | 134.5 | 134.7 | 1.14 | 193.4 | 10.32 | 21.66 |
| extracted | ff | 27 | 1 | 117.4 | 130.7 | 130.8 | 1.11 | 195 | 10.41 | 21.67 |
| extracted | ff | 85 | 0.7 | 124.1 | 151.6 | 151.1 | 1.22 | 193.2 | 13.79 | 22.25 |
| extracted | ff | 85 | 0.85 | 120.8 | 139.7 | 140.1 | 1.16 | 198 | 14.12 | 22.22 |
| extracted | ff | 85 | 1 | 119.6 | 135.2 | 134.9 | 1.13 | 199.9 | 14.24 | 22.21 |

## Metastability

The probability that a decision is not complete within the time left of the 50 MHz evaluation half-period after the decision delay at 5 mV, for an input difference around the trip point that is Gaussian with σ = √(σ_offset² + σ_noise²) (the offset bench's sample σ and the noise row's figure), each input at its worst over the input common modes (ufcimlatch.tau.metastability; Comparators in Nanometer CMOS Technology, Section 2.4.2.1).

| view | corner | T °C | τ ps | delay ns | σ offset mV | σ noise mV | t left ns | v_m V | P per decision | per second |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic | ff | −40 | 114.1 | 0.6471 | 8.195 | 0.7774 | 9.353 | 1e-37.9 | 1e-35.9 | 1e-28.2 |
| schematic | ff | 27 | 114.2 | 0.6832 | 9.254 | 1.111 | 9.317 | 1e-37.7 | 1e-35.8 | 1e-28.1 |
| schematic | ff | 85 | 120.4 | 0.7286 | 10.34 | 1.421 | 9.271 | 1e-35.7 | 1e-33.9 | 1e-26.2 |
| schematic | ss | −40 | 294.6 | 1.037 | 8.134 | 0.8361 | 8.963 | 1e-15.5 | 1e-13.5 | 1e-5.8 |
| schematic | ss | 27 | 186.8 | 0.9816 | 8.697 | 1.246 | 9.018 | 1e-23.3 | 1e-21.3 | 1e-13.6 |
| schematic | ss | 85 | 165.2 | 0.9858 | 9.232 | 1.336 | 9.014 | 1e-26.0 | 1e-24.1 | 1e-16.4 |
| schematic | tt | −40 | 158.5 | 0.7969 | 8.016 | 0.8187 | 9.203 | 1e-27.5 | 1e-25.5 | 1e-17.8 |
| schematic | tt | 27 | 137.5 | 0.8013 | 8.831 | 1.168 | 9.199 | 1e-31.3 | 1e-29.4 | 1e-21.7 |
| schematic | tt | 85 | 135.9 | 0.8307 | 9.608 | 1.308 | 9.169 | 1e-31.6 | 1e-29.7 | 1e-22.0 |
| extracted | ff | −40 | 147.7 | 0.8108 | 10.25 | 0.7027 | 9.189 | 1e-29.3 | 1e-27.4 | 1e-19.7 |
| extracted | ff | 27 | 144.9 | 0.8413 | 11.35 | 0.847 | 9.159 | 1e-29.7 | 1e-27.9 | 1e-20.2 |
| extracted | ff | 85 | 151.6 | 0.888 | 12.34 | 1.092 | 9.112 | 1e-28.4 | 1e-26.6 | 1e-18.9 |
| extracted | ss | −40 | 417.3 | 1.384 | 9.978 | 0.5476 | 8.616 | 1e-11.3 | 1e-9.4 | 1e-1.7 |
| extracted | ss | 27 | 250.2 | 1.278 | 10.66 | 0.7005 | 8.722 | 1e-17.4 | 1e-15.6 | 1e-7.9 |
| extracted | ss | 85 | 215.6 | 1.258 | 11.2 | 0.9185 | 8.742 | 1e-19.9 | 1e-18.1 | 1e-10.4 |
| extracted | tt | −40 | 213.8 | 1.032 | 10.07 | 0.6333 | 8.968 | 1e-20.5 | 1e-18.6 | 1e-10.9 |
| extracted | tt | 27 | 178.6 | 1.014 | 10.93 | 0.8852 | 8.986 | 1e-24.2 | 1e-22.3 | 1e-14.6 |
| extracted | tt | 85 | 173.7 | 1.036 | 11.65 | 1.016 | 8.964 | 1e-24.7 | 1e-22.9 | 1e-15.2 |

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

Run: `python -m ufcimlatch characterise --kit sky130A --out /tmp/lead/ch/characterise/sky130A --doc comparator/doc` at commit 232bcc2; kit sky130A; bench path per view: schematic cace+runner, extracted runner; specification /work/shared/spec/specification.md.
