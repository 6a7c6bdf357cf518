# ondrx24

ondrx24 is the I-path receive macro of a 24 GHz short-range radar sensor on IHP SG13G2 at 1.2 V. It takes the antenna signal from a 50 Ω port and delivers a differential IF at 100 MHz for a 23.9 GHz LO. A common-base HBT LNA feeds a pair of inductively coupled resonators (ICR) that act as interstage match, band filter and balun at once, and a passive nMOS quad moves the signal to an rppd and cmim IF load. A Vbe-over-R generator and a 4-bit current DAC set the LNA current through a degenerated HBT mirror. A production trim compares a replica of the LNA current with the tester's reference current on a StrongARM comparator, and a successive-approximation FSM in SystemVerilog searches the DAC code and holds it for fusing. The ICR follows "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III.

Every analog block is a hand-written SPICE subcircuit of npn13G2, sg13_lv MOS, rppd and cap_cmim, with junction areas and estimated wire loads. The coils are the project's lumped model (series L and R with Q = 10 at 24 GHz and 5 fF per terminal), and nothing is drawn yet.

```
 rf_in --+-- Q1 (CB, 8 units) -- L1 =k= L2 (centre tap 0 V) -- quad -- R_X -- R_D, C_IF -- if_p/if_n
         Le                      | base                                 | gates
         R_E || C_E              Q_ref -- mirror/DAC -- Vbe/R generator lo_p/lo_n via C_c, V_G and holds from quad_bias
                                 Q_rep (4 units, test mode) -- R_C --+
                                           iref -- R_C --------------+-- StrongARM -- trim FSM -- DAC code[3:0]
```

## Files

| path | content |
|---|---|
| spice/ | one block a file: lna, icr, quad, if_load, vbe_bias, quad_bias, mirror_dac, comparator, trim_logic (the FSM through d_cosim), the coil model coils.spice, ondrx24_core and the top ondrx24 |
| rtl/trim_fsm.sv | the trim FSM, with a co-simulation wrapper for ngspice |
| design/icr.py | the ICR design flow with lossy coils (`make icr`) |
| benches/ | plain ngspice decks, one for each figure of the specification that the transistors give |
| measure/ | the measurements that the benches' post scripts run (sine fit, S11, droop, noise figure, phase margin, settling, compression) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items (signoff/pending) |
| doc/ | the design review table and the design notes |

## Ports

| port | direction | description |
|---|---|---|
| rf_in | in | RF input, 50 Ω, DC to ground through Le and R_E |
| lo_p, lo_n | in | LO, AC-coupled on chip |
| if_p, if_n | out | IF, 0 V common mode |
| iref | in | reference current I_REF (0.29 mA) sunk by the tester, open in mission mode |
| clk, rst_n, test_mode | in | trim clock (50 MHz), reset, trim request |
| fuse_code[3:0] | in | fused code in mission mode |
| quad_hold[1:0] | in | test only: 01 holds the lo_p gates on and the lo_n gates off, 10 the reverse, 11 turns all four off, 00 is normal operation |
| trim_code[3:0], trim_done | out | search result and completion |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures below are from the schematic (every block as transistors, coils as the lumped model). They were made by `signoff run signoff/ondrx24.toml` inside `make test`, over the four corners of the specification (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ss_hot at 1.08 V and 85 C, ff_cold at 1.32 V and -40 C), with 20 mismatch samples at each corner for the trim. The model rows, the FSM's flow and the layout are not built yet, and they stand in signoff/pending.

| figure | limit | typical | worst (corner) | source |
|---|---|---|---|---|
| whole circuit, trimmed by its FSM, conversion gain (receiver) | at least 8 dB | 13.65 dB, code 8 | 11.49 dB (ss_hot) | schematic |
| conversion gain at 24.0 GHz after trim (cg) | at least 8 dB | 13.68 dB | 11.57 dB (ss_hot) | schematic |
| RF gain droop at the quad input, 21 to 27 GHz (rfgain) | at most 3 dB | 1.98 dB | 2.59 dB (ff_cold) | schematic |
| highest S11, 21 to 27 GHz (s11) | at most -8 dB | -19.3 dB | -14.8 dB (ff_cold) | schematic |
| DSB noise figure at 24 GHz, estimate from .noise (noise) | at most 9 dB | 6.36 dB | 8.70 dB (ss_hot) | schematic |
| LNA current error after trim (trim) | at most 8% | 2.99% | 4.97% (ff_cold) | schematic |
| the same over 20 mismatch samples | at most 8% | | 7.74% (tt, sample 11) | schematic |
| the same with the reference at 0.85 and 1.15 | at most 8% | | 4.39% (ff_cold, 0.85) | schematic |
| LNA current error before trim, code 8 (printed) | none | 2.91% | 28.9% (ff_cold) | schematic |
| supply power in mission mode (power) | at most 1.7 mW | 1.25 mW | | schematic |
| Q1 base-collector reverse bias at DC (headroom) | at least 0 V | 0.305 V | 0.108 V (ss_cold) | schematic |
| Q1 collector-emitter peak at -22 dBm (headroom) | at most 1.6 V | 1.28 V | 1.49 V (ff_cold) | schematic |
| phase margin of the Vbe/R loop (bias_loop) | at least 45 deg | 81.4 deg | 75.7 deg (ff_cold) | schematic |
| bias settling after a supply ramp (startup) | at most 5 us | 0.083 us | 0.221 us (ss_hot) | schematic |
| input 1 dB compression, stretch (p1db) | at least -22 dBm | -18.9 dBm | | schematic |
| unknown FSM outputs after reset (fsm_reset) | 0 | 0 | | Icarus |

Two such runs on 8 cores took 61 and 68 CPU-minutes over 127 simulations, 10 and 12 minutes of wall time, and their longest single simulation took 223 s (receiver) and 260 s (p1db). `make test` prints these times after the open items.

## Commands

The main job runs the whole circuit at the typical corner: the FSM trims the LNA current with the RF off, then the receiver takes the 24.0 GHz tone at -40 dBm with the LO running, and the line `receiver tt:` prints the trimmed code (trim_code) and the conversion gain (conv_gain_db).

    make receiver

The tests build the FSM, run the unit tests of the measurements and the ICR script, run the FSM's Icarus benches, run `signoff run` on the configuration in signoff/, and print the open items and the time of each bench.

    make test

Both need the tool `signoff` on the PATH, with ngspice 45 (d_cosim), Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs the Python packages and runs `make test`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. While signoff/pending holds a row, the last line is at best SIGNOFF OPEN.
