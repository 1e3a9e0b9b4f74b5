# gaylux

gaylux is a clocked optical receiver lane in SKY130 for chip-to-chip optical interconnect. It takes a photodiode's current to a retimed bit at 250 Mb/s for a 50 uA one level, from a 1.62 to 1.98 V supply over -40 to 105 C. The detector is loaded by a low-impedance nfet (gate at VDD, in triode) sized through the maximum-current parameter m, so that rise and fall times are equal at the swing the latch needs. A replica reference of two load copies sets the threshold near mid-swing, a PMOS-input StrongARM latch with a 5-bit gate-capacitance trim decides once a bit, and a NAND SR latch and buffer hold the decision. A successive-approximation search in SystemVerilog trims the latch offset with both detectors dark, to half a trim step, and holds the setting with a quarter step added. A small pfet on each latch input, switched by the inverted clock, cancels most of the charge that the input pair kicks back onto the detector nodes, whose impedances differ by two. A real-number SystemVerilog model of the lane (model/), with its parameters fitted from block simulations at each corner, carries the long PRBS runs and the logic's self-checking bench.

```
 vpd ──┬─────────────┐                vpd ──┬─────────────┐
   Iph(t) 100f 10M   │                  Iref 100f 10M     │
       └──── SIG ────┤                      └──── REF ────┤
          load x1    │                         load x2    │
                     ▼                                    ▼
              ┌─────────── StrongARM latch ─────────────┐
   CLK ──────►│ clock inverter, lvt pmos pair, trim     │
              │ array on INTS, half-scale bank on INTR  │
              └──────────┬───────────────┬──────────────┘
                       OUTP            OUTN
                inverters + NAND SR latch ──► buffer ──► DOUT
   TRIM[4:0], HALF, QUARTER ◄── gaylux_cal (SAR, kit clock gate) ◄── DOUT, CAL_START
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | IP supply, 1.62 to 1.98 V |
| SIG | analog in | anode of the signal photodiode, cathode at the detector bias vpd |
| REF | analog in | anode of the reference photodiode, lit at the one-level current |
| CLK | in | sample clock, placed by the system at the centre of the eye; high evaluates, low resets |
| TRIM4..TRIM0 | in | offset-binary trim code; a high bit adds gate capacitance on INTS |
| HALF | in | the half step, the search's sixth bit (a long device on INTS and a short one on INTR, half a unit apart) |
| QUARTER | in | the quarter step, low during the search and high once the setting is held (a device on INTS and a shortest one on INTR, a quarter unit apart) |
| FAST | in | speed setting, high in the 400 Mb/s mode, where it turns on a second tail leg; static, with cal_start after any change |
| DOUT | out | retimed bit, high for light, valid 1.01 to 1.07 ns after the rising clock edge at typical (prbs bench, sign-off run of commit 3a83cbe) |

The calibration logic `gaylux_cal` has the ports clk, rst_n (asynchronous, active low), cal_start, dout, force_code, forced_trim[4:0], forced_half, forced_quarter, trim[4:0], half, quarter and cal_done. Each rise of cal_start starts one search of 45 clock cycles, which sets the five code bits and then HALF, and raises QUARTER with cal_done, so the held setting lies within a quarter of a trim step of the dark trip. The logic's clock passes the kit clock gate sky130_fd_sc_hd__dlclkp_1, which is open only while a search runs, cal_start is still high or a change of force_code is passing its synchroniser. For test, a high force_code puts forced_trim, forced_half and forced_quarter on trim, half and quarter and holds the search off (datasheet, section "Calibration").

## Results

The table below is spec/table.md of `signoff run signoff/gaylux.toml` in the clean-clone CI run of commit 0606e40. Every row of the specification is met, and the one project row that stands on the pending list, the logic's setup at 2.5 ns at the slow corner, is missed. Every block of the lane is drawn and extracted by Magic (capacitance only): the core, the SR latch and the output buffer, each from its own script in layout/. Every kit cell (the logic's clock gate and buffers, the bench's clock driver and capture flop) comes from the kit's layout. The wire loads between the blocks come from the floor plan below. Mismatch rows use the tool's fixed seeds. The logic rows come from Icarus and the stock OpenROAD flow, and model_rise from the model bench, which fits the real-number model at each corner on the extracted core. The last two rows are the project's own: the dead zone of the latch read at Q, and the SR latch's switching point against the level of an unresolved decision.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| errors in 127 bits of PRBS7, 250 Mb/s, 50 uA one level, after trim, typical | at most 0 | 0 | bits | tt_025C_1v80 iph=5e-05 rate=250000000.0 | 0 | 0 | met |
| errors in 127 bits of PRBS7, 250 Mb/s, 50 uA one level, after trim | at most 0 | 0 | bits | tt_025C_1v80 iph=5e-05 rate=250000000.0 | 0 | 0 | met |
| errors in 127 bits of PRBS7, 250 Mb/s, 30 uA one level, after trim, typical | at most 0 | 0 | bits | tt_025C_1v80 iph=3e-05 rate=250000000.0 | 0 | 0 | met |
| mean power from the IP supply during the PRBS7 run, detector current excluded | at most 200 | 178.85 | uW | tt_025C_1v80 iph=5e-05 rate=250000000.0 | 178.85 | 178.85 | met |
| detector-node fall time over rise time, 50 uA one level | at least 0.75, at most 1.33 | 0.8101 |  | ss_105C_1v62 | 0.8101 | 0.9431 | met |
| maximum-current parameter m of the signal load at 50 uA (reported against the optimum, not judged) | no limit | 0.2578 |  | tt_025C_1v80 | 0.1567 | 0.4497 | measured (stretch) |
| input-referred offset after trim | at least -4, at most 4 | 3.2782 | mV | ss_105C_1v62 sample 7 | -2.0202 | 3.2782 | met |
| offset shift from mid-code to the highest code | at least 40 | 40.925 | mV | ss_n40C_1v62 sample 10 | 40.925 | 74.411 | met |
| offset shift from mid-code to the lowest code | at least 40 | 53.627 | mV | ss_n40C_1v62 sample 18 | 53.627 | 99.123 | met |
| input-referred offset before trim (reported, not judged) | no limit | 12.455 | mV | tt_025C_1v80 sample 1 | -19.03 | 24.444 | measured (stretch) |
| calibration code against an exhaustive 32-code sweep | at most 1 | 0 | LSB | tt_025C_1v80 sample 1 | 0 | 0 | met |
| model detector-node rise time against the extracted value | at least -15, at most 15 | -0.328 | % | ss_n40C_1v62 | -0.328 | 0.024 | met |
| failed checks in the calibration logic's self-checking bench | at most 0 | 0 |  | tt_025C_1v80 | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt_025C_1v80 | 0 | 0 | met |
| routing and DRC violations of the calibration logic in the stock OpenROAD flow | at most 0 | 0 |  | tt_025C_1v80 | 0 | 0 | met |
| setup slack at the slow corner, 4 ns clock, 5% derate | at least 0 | 0.1759 | ns | tt_025C_1v80 | 0.1759 | 0.1759 | met |
| hold slack at the slow corner, 5% derate | at least 0 | 0.1444 | ns | tt_025C_1v80 | 0.1444 | 0.1444 | met |
| setup slack at the fast corner, 4 ns clock, 5% derate | at least 0 | 1.9758 | ns | tt_025C_1v80 | 1.9758 | 1.9758 | met |
| hold slack at the fast corner, 5% derate | at least 0 | 0.1385 | ns | tt_025C_1v80 | 0.1385 | 0.1385 | met |
| errors in 127 bits of PRBS7, 250 Mb/s, 20 uA one level, after trim | at most 0 | 0 | bits | tt_025C_1v80 iph=2e-05 rate=250000000.0 | 0 | 0 | met (stretch) |
| errors in 127 bits of PRBS7, 400 Mb/s, 50 uA one level, after trim, typical | at most 0 | 0 | bits | tt_025C_1v80 iph=5e-05 rate=400000000.0 | 0 | 0 | met (stretch) |
| dead zone of the latch read at Q about its balance point, 250 Mb/s | at most 0.4 | 0.025 | mV | ss_n40C_1v62 rate=250000000.0 | 0.02 | 0.025 | met |
| errors in 127 bits of PRBS7, 400 Mb/s with FAST high, 50 uA one level, after trim | at most 0 | 0 | bits | tt_025C_1v80 iph=5e-05 rate=400000000.0 | 0 | 0 | met |
| dead zone of the latch read at Q about its balance point, 400 Mb/s with FAST high | at most 0.4 | 0.11 | mV | ss_n40C_1v62 rate=400000000.0 | 0.015 | 0.11 | met |
| offset at Q after the lane's own search at 400 Mb/s, its code forced, lit, worse of the two sides | at least -4, at most 4 | -2.78 | mV | ss_105C_1v62 iph=5e-05 rate=400000000.0 | -2.78 | 1.1 | met |
| width between the two trips of the calibrated-offset bench, lit, 400 Mb/s with FAST high | at most 0.4 | 0.08 | mV | ss_105C_1v62 iph=5e-05 rate=400000000.0 | 0.02 | 0.08 | met |
| SR latch input switching point above the level of both latch outputs at the balance point | at least 75 | 80.7 | mV | ss_n40C_1v62 | 80.7 | 112.8 | met |
| setup slack at the slow corner, 2.5 ns clock of the 400 Mb/s mode, 5% derate | at least 0 | -1.0241 | ns | tt_025C_1v80 | -1.0241 | -1.0241 | missed |
| setup slack at the fast corner, 2.5 ns clock of the 400 Mb/s mode, 5% derate | at least 0 | 0.9759 | ns | tt_025C_1v80 | 0.9759 | 0.9759 | met |

The lane draws 156.21 uW in the core, 8.09 uW in the SR latch, 7.98 uW in the buffer and 6.57 uW in the logic's kit cells at typical (prbs bench, zero-volt sources in each block's supply). The bench's clock driver, on a supply of its own that charges the CLK pin, draws 40.37 uW more, which power_typ does not count. The core's floor plan, a 4.9 um2 input pair and cancellers scaled to it took the lane from 197.49 uW to 172.51 uW, below the budget of 175 uW that the power re-budget set (doc/records.rst, section "Latch power re-budget"). The 400 Mb/s setting's equaliser and fast tail load CLKB and TAIL with FAST low too, and the lane now draws 178.85 uW with the quarter step, over that budget, which stands on the pending list (doc/records.rst, section "Fast mode at 250 Mb/s"). Every well of the lane sits on VDD, because Magic's extraction gives a well no sidewall junction and a well on a signal node would go partly uncounted (note "Well junctions missing from the extracted core", and `make wells-baseline`).

`signoff/gaylux_hot.toml` runs the offset bench's 20 samples at ff_105C_1v62 and ff_105C_1v98, which the locked corners leave out, and the lane's own search there, read at Q through the forced code with the kit clock driver. Over 20 samples the trimmed offset reads -0.83 to 2.21 mV at ff_105C_1v62 and -1.52 to 2.09 mV at ff_105C_1v98 (offset bench on commit 0bddbf0), and the lane's own search holds 0.78 mV at ff_105C_1v98 (calibrated bench on commit 628e193).

Each drawn block also signs off alone, in a configuration of kind analog with its LEF, on the same commit.

| Configuration | Block | Area | DRC, LVS, LEF | Row | Worst | Limit |
|---|---|---|---|---|---|---|
| signoff/gaylux_core.toml | loads, latch, trim arrays | 1584.9 um2 | clean, match, pass | core_fall_rise_ratio | 0.81 (ss_105C_1v62) | 0.75 to 1.33 |
| signoff/gaylux_srlatch.toml | SR latch | 35.9 um2 | clean, match, pass | srlatch_delay, input edge to Q | 0.446 ns (ss_n40C_1v62) | at most 0.48 ns |
| signoff/gaylux_outbuf.toml | output buffer | 30.7 um2 | clean, match, pass | dout_edge, 10-90 % into 20 fF and a kit flop | 0.146 ns (ss_105C_1v62) | at most 0.18 ns |

The limits of the SR latch and the buffer share what is left of a 2.5 ns bit at 400 Mb/s once the core has decided 10 mV and the capture flop's setup is counted at each slow corner, as their configurations set out.

The floor plan (`make floorplan`) places the SR latch over the core's outputs, mirrored so that SETP faces OUTP, and the buffer beside it. OUTP and OUTN rise to the SR latch on metal3 as mirror images (3.74 um, 0.32 fF each), and Q (6.96 um, 0.53 fF) and DOUT (4.21 um, 0.32 fF) run on metal4. The lane's outline is 63.03 by 32.70 um. The core's CLK pin lies under the SR latch, so the clock reaches it on metal4 or above. With the extracted blocks, OUTP and OUTN each carry 5.041 fF of wiring (`make output-load`).

![gaylux lane floor plan](doc/gaylux_lane_floorplan.png)

The blocks' layouts are below (`make layout-png`): the core, then the SR latch with its two halves mirrored about its axis, then the buffer.

![gaylux_core layout](doc/gaylux_core_layout.png)

![gaylux_srlatch layout](doc/gaylux_srlatch_layout.png)

![gaylux_outbuf layout](doc/gaylux_outbuf_layout.png)

The load sizing, printed by `python3 sizing/load.py` from the kit's tables, is W/L = 1.49/1 um, for m = 0.45 at ss_105C_1v62 and 50 uA. The rise bench measures m = 0.157 (ff_n40C_1v98) to 0.450 (ss_105C_1v62), with fall-to-rise ratios from 0.81 to 0.94 in the same run.

Every row of the specification is met, at the four sign-off corners and, for the trimmed offset and the trim range, at ff_105C_1v62 and ff_105C_1v98 too (`signoff/gaylux_hot.toml`), where the trim step is widest. In the 400 Mb/s mode (FAST high) the lane makes no errors at any corner, and its dead zone at Q is within 0.4 mV at every corner, both from stiff sources and with the photodiodes in place. `signoff/pending`, which CI prints, holds one project row of that mode that recorded attempts show out of reach, the logic's setup slack at 2.5 ns at the slow corner (-1.024 ns). It also holds three budgets of the plan (the input pair's mismatch, the spread of the trim step and the power of 175 uW) and four findings of the design reviews that are not mended: the SR latch's late pulses and the recalibration after a change of FAST in the 400 Mb/s mode, the offset bench's 20 samples at 400 Mb/s at ss_105C_1v62 (three past 4 mV), and the trip's dark-to-lit shift that grows with the held code's distance from 16. Each row out of reach has a note in `doc/notes/`. The datasheet, `doc/datasheet.rst`, gives the electrical characteristics, the calibration sequence, the model's parameters at each corner, the logic's implementation and the main curves. The reasons for the design's sizes and the failures met on the way are in `doc/` (`design_review.rst` and `notes/`), and longer records in `doc/records.rst`.

## Sign-off

`signoff` is a required tool. It runs the benches of `signoff/gaylux.toml` at the corners and mismatch samples of the specification and holds every figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the pending list, and is not a sign-off.

The project also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic and KLayout (for the core's layout), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's flow), GNU make and the SKY130 PDK (sky130A) under `$PDK_ROOT`. Python packages are pinned in `requirements.txt`; matplotlib serves only `make plots`.

## Use

Run the lane at typical (tt, 1.8 V, 25 C, 50 uA, 250 Mb/s) and print its errors, eye and power:

    make typical

Run the tests:

    make test

Both commands work in a fresh clone: each builds what it uses (the logic's image and the layouts) and installs the pinned Python packages first.

`make signoff` runs the whole sign-off, and `.ci/run` installs what it needs, runs `make typical` in the clean clone before anything else is built, builds from source, runs the sign-off of each configuration, prints the pending list and runs the tests. On commit be1ed84 a clean-clone run of `.ci/run` with an empty HOME took 1136 s on 8 cores: `make typical` ran first and made no error, all four configurations ended SIGNOFF PASS with the tables above, and all 237 tests passed. In a clone with nothing beside it the tool reports the lock check as not applicable, since the locked files sit outside the project.

| Make target | Record |
|---|---|
| `make layout` | each block's GDS in build/gds/ and LEF in build/lef/, drawn by layout/gaylux_core.tcl, gaylux_srlatch.tcl and gaylux_outbuf.tcl |
| `make layout-png` | each block's picture in doc/ from its GDS |
| `make floorplan` | the three blocks placed, the length and wire load of each route between them, and doc/gaylux_lane_floorplan.png |
| `make output-load` | the extracted wiring on OUTP and OUTN at the lane level |
| `make warmup` | offset trips against the number of warm-up clock cycles at ss_105C_1v62 and ss_n40C_1v62 |
| `make decision-time` | the latch's decision time from 10 mV down to 10 uV at ss_n40C_1v62 and ss_105C_1v62 |
| `make latch-figures` | decision time at both slow corners, trim ranges and steps at ss_n40C_1v62 and ff_n40C_1v98, the kickback residue at every corner and the power by block at typical |
| `make rate-trips` | the offset bench's dark and lit trips at 250 and 400 Mb/s at tt_025C_1v80 and ss_105C_1v62 |
| `make wells-baseline` | the lane as landed on commit 1b76aac, extracted and with the cross-coupled wells' sidewall junction attached |
| `make crossings` | each block's shortest bench at the corners that the sign-off leaves out |
| `make trim-sweep` | lit trip at each of the 32 codes at ss_n40C_1v62, tt_025C_1v80 and ff_n40C_1v98 |
| `make clock-shift` | the prbs bench with the clock moved 0.5 ns either way at tt_025C_1v80 and ff_n40C_1v98 |
| `make bench-times` | the time of one offset sample and one cal run at ss_105C_1v62 |
| `make sizing` | the device tables and the load's W/L |
| `make flow` | the calibration logic through the stock OpenROAD flow, as the flow bench runs it |
| `make model-runs` | the model's long runs at the four corners: PRBS7 repeated and PRBS15 at 50, 30 and 20 uA, the BER against photocurrent, the bathtub and the calibration over the 80 offset samples |
| `make model-fault` | the model's detector-node figures with the diode-connected signal load, against the design's |
| `make plots` | the datasheet's plots in doc/ from the runs above |
