# Leakage model

The model (model/leakage.py) gives the current out of the drawn array's VSS pin awake and asleep, with the cells holding the checkerboard of the leakage bench, the bitlines at VDD, the wordlines low and the switches open asleep. Asleep the precharge is off and the pairs float, but the precharge devices' off current holds them at VDD. The model can also take the pairs at VSS, and then counts what leaves the array through them as array current, as the leakage bench does. It reads every transistor of the extracted array with its drawn diffusions, joins the nets that conducting devices tie together, and balances the currents at each source line.

## Equations

Each drawn geometry (model, W, L) has its own fit, because the kit bins leakage by width and length.

| Mechanism | Law | Fitted |
|---|---|---|
| Weak inversion | I = mu0 Cox (W/L)(m-1) VT^2 exp((Vgs - Vth)/(m VT)) (1 - exp(-Vds/VT)), Vth = Vth0 + gamma Vsb - eta Vds | prefactor with Vth0, m, gamma, eta |
| GIDL (and GISL) | I = A V^p exp(-B/V), V the drain-to-gate voltage, from the diffusion into the body | A, p, B |
| Junction | I = (Js A + Jsw P + Jswg Wg)(1 - exp(-Vr/(nj VT))) | Js, Jsw, Jswg, nj for n+ to substrate and p+ to n-well |

The weak-inversion law is equation (1) of "Analysis and Simulation of Subthreshold Leakage Current Reduction in IP3 SRAM Bit-Cell at 45 nm CMOS Technology for Multimedia Applications", section III. Off-currents cannot separate mu0 Cox (W/L) from Vth0, so the fit carries their product as one prefactor. GIDL, which the same section lists among the leakage mechanisms, is needed because the kit's pfet_01v8_hvt has it: the off pull-up's GIDL into the low storage node is about 80% of the awake current at tt and 25 C. P is the diffusion's perimeter less the gate edge Wg, which the kit counts apart (permod 1).

Asleep, each source line with the low storage nodes joined to it by their pull-downs takes the off pull-ups' channel and GIDL currents, the off access devices' currents from the bitlines and the p+ junctions of the low nodes. The open switch fingers, the clamp, the off pull-downs' source side and the n+ junctions of the line and its nodes sink it. Each line voltage is found by bisection. The pin current is what enters the VSS net plus everything the substrate collects (n+ junctions and nfet GIDL of every net). Awake, the lines are joined to VSS.

Away from the temperature of its fit, the prefactor follows T^(2 + mu) exp(-Vth0K/(m VT)), where Vth0K is the threshold extrapolated to 0 K, and the junction densities follow the activation exp((Eg0/VT0 - Eg/VT + xti ln(T/T0))/nj). GIDL is taken as independent of temperature, as in the kit's BSIM4 model.

## Bench

The bench `model` (model/bench.py) runs at each corner's own supply and temperature. It simulates every geometry of the extracted array over a grid of Vgs, Vds and Vsb, with tiny diffusions (BSIM4 gives a diffusion of no area and no perimeter a saturation current of 1e-14 A) and its body on its own source for GIDL, and three large test diodes of each kind for the junctions. It fits, predicts, and simulates the extracted array on transistors with the loads and holding of the leakage bench. At -40 C gmin 1e-16 S adds 4% to the sleeping current, so the array is solved down to 1e-17 S and checked at 1e-18 S.

| Figure | Meaning |
|---|---|
| sleep_leakage_error_pct | \|model / transistors - 1\| of the sleeping VSS current, in % |
| sleep_current_model_pa, sleep_current_transistors_pa | sleeping VSS current |
| awake_current_model_pa, awake_current_transistors_pa, awake_error_pct | awake standby VSS current |
| sl_v_model, sl_v_transistors | mean settled line of the 16 rows |
| replica_sl_v_model, replica_sl_v_transistors | settled replica line |
| sl_v_worst_difference_mv | worst line difference over the 17 lines |
| gmin_shift_pct | change of the sleeping current from gmin 1e-17 to 1e-18 S (at most 2) |
| device_fit_worst_pct | worst fit error over each geometry's grid (a check, not a limit) |

## Results

Runs of `signoff sim signoff/sram16x16.toml model --corner C --out build/m_C`, at tt, ff_hot and fs_hot on commit 1715e74 and at ss_cold and sf_cold on the working tree that became it (the same model and decks, before the decks set one thread and took absolute paths). One run takes about 70 s of CPU.

| Corner | Error % | Model asleep pA | Transistors asleep pA | Model line V | Transistor line V | Model awake pA | Transistors awake pA |
|---|---|---|---|---|---|---|---|
| tt | 0.05 | 44.67 | 44.69 | 0.2083 | 0.2080 | 215.0 | 212.8 |
| ss_cold | 0.74 | 4.084 | 4.115 | 0.2607 | 0.2606 | 46.82 | 46.80 |
| ff_hot | 0.90 | 1700 | 1715 | 0.2399 | 0.2394 | 10111 | 9703 |
| sf_cold | 0.57 | 6.600 | 6.639 | 0.2185 | 0.2183 | 48.77 | 48.72 |
| fs_hot | 1.38 | 401.5 | 396.1 | 0.0389 | 0.0374 | 469.4 | 460.5 |

With the planted fault circuit_model applied to a copy of commit 33ca77d (its sleep_driver netlist rebuilt), the same bench gave 91.3% at ss_cold and 79.0% at tt, because the transistors' lines stay at VSS.

![Leakage curves](leakage_curves.png)

The curves come from `make -j3 curves` on commit 1715e74, which runs the leakage bench at the five corners (85 C) and fits the model at tt at six temperatures from -40 to 125 C over the three supplies. Filled markers are the transistors, open markers the model fitted at that corner's own process and supply at 85 C:

| Corner | Model awake pA | Transistors awake pA | Model asleep pA | Transistors asleep pA |
|---|---|---|---|---|
| tt | 1956 | 1883 | 712.8 | 703.7 |
| ss_cold | 673.4 | 655.4 | 500.6 | 493.4 |
| ff_hot | 10111 | 9704 | 1700 | 1716 |
| sf_cold | 10755 | 10274 | 1785 | 1787 |
| fs_hot | 469.4 | 460.7 | 401.5 | 396.2 |

The tt line, which carries temperature through its equations from a fit at 25 C, gives 1834 pA awake and 684 pA asleep at 85 C and 1.8 V, 6% and 4% from the fit made at 85 C. The fits run ngspice with the settings of the leakage runs (HSPICE compatibility mode), without which the devices leak about 6% less.
