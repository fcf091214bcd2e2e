# Late cells of the window: the missing turn-on kicks

## Seen

In the whole-macro pattern runs, cells 30 and 31 of the captured ramp read high against the
line fitted through all 32 reads: 4.6 and 4.2 mV at ss_cold, 3.2 and 4.3 mV at fs_cold, 2.8 and
3.6 mV at sf_hot, 0.9 and 1.7 mV at tt. A copy of the pattern deck that stops at 1262 ns, after
the last write pulse, gives the stored value of each cell as bus minus `b`. At ss_cold these
values, scaled by the read's gain, lie on the reads of the full run within 0.3 mV, the late
cells included. The error is written into the capacitors, and the readout plays no part in it.

## Cause

In ACQUIRE a cell never opens alone. Cell i + 2 turns on 0.5 to 0.8 ns before cell i opens,
and its capacitor, which still holds the previous wave, draws C (Vbus - Vprevious) from the bus
and pushes the same charge through its write switch into VCOM. In the macro at ss_cold VCOM
steps up by about 2 mV at each turn-on and is still 1 to 1.2 mV up when the next cell opens.
This is the ghost of the previous wave that the ghost bench prints.

For cells 30 and 31 of the last wave, the cells that turn on first are cells 0 and 1 of the next
wave, and after STOP no next wave is launched. These two cells open with no kick and with two
fewer cells tracking on the bus. On the pattern's ramp, which follows waves at 0.5 V, the kick
grows with the ramp, so for cells 0 to 29 it is mostly a gain error that the fit removes, and
the difference shows at cells 30 and 31. A falling ramp after a 1.3 V wave leaves them low.

The chain, the servo and the reference edge at launch + 32 ns take no part. A core bench (core,
input gate and output buffer, VIN from 50 ohm, write pulses from kit inverters on an exact 1 ns
grid, three waves 32 ns apart, the same ramp) shows the same offset of cells 30 and 31, and the
offset goes away when the next wave's cells 0 to 2 are allowed to turn on.

Cells 30 and 31 are therefore the accurate ones, and every other cell carries the ghost. The
fix below gives all 32 cells the same transfer. It does not make the ghost smaller.

## Fix

The fix was first tried on copies of the core, chain and top, and the circuits now carry it. The core has two end cells after cell 31 (cells 32 and 33, each a `memory_cell`). They are
never read, and their read switches go to VCOM. Two more pulse gates in the chain write them on
every wave. They turn on with tap 33 and tap 34, as cells 0 and 1 of the next wave do, and they
hold the previous wave as those cells would. Their NAND3 inputs replace the dummy gates on tap
33 and tap 34, so no tap that the servo or a cell uses changes load.

An end cell must not open at the same moment as a real cell. In the first cut the end pulses
ended on tapb 36 and tapb 37, where cells 0 and 1 of the next wave open, and those cells then
read 0.3 to 0.9 mV high on both ramp directions. Moving the end cells' opening 0.25 ns either
way removed this. Both end pulses now end with tap 37 through an inverting gate, about 0.3 ns
after cell 1 of the next wave opens. WR32 and WR33 are new ports of `core` and `chain`. The
acquisition power at tt went from 1.792 to 1.794 mW. The lines tried were these, with the dummy
gates XLA33 and XLA34 removed and the two ports added to every instance (tied low in the core
benches, loaded with 10 fF in the chain-side benches):

```
* chain: end-cell pulses, on with taps 33 and 34, off with tap 37
XLT37 tap37 VDDD VDDD VSS VSS VDDD VDDD tap37n sky130_fd_sc_hd__nand3_1
XPG32 tap33 tap37n WR_EN VSS VSS VDDD VDDD wrb32 sky130_fd_sc_hd__nand3_1
XPD32 wrb32 VSS VSS VDDD VDDD WR32 sky130_fd_sc_hd__inv_2
XPG33 tap34 tap37n WR_EN VSS VSS VDDD VDDD wrb33 sky130_fd_sc_hd__nand3_1
XPD33 wrb33 VSS VSS VDDD VDDD WR33 sky130_fd_sc_hd__inv_2

* core: end cells, never read
xcell32 BUS VCOM VCOM WR32 VSS VSS memory_cell
xcell33 BUS VCOM VCOM WR33 VSS VSS memory_cell
Cwire_wr32 WR32 VSS 10f
Cwire_wr33 WR33 VSS 10f
```

## Results

All figures are schematic, in mV. The core columns give the largest residual of the 32 stored
values after an offset and gain fit, at the output's scale, from a core bench (core, input gate
and output buffer, VIN from 50 ohm, kit-inverter write pulses on a 1 ns grid, three waves 32 ns
apart) that is to come with the fix as `capture_error_mv`. The pattern columns give
`readback_error_mv` and the residuals of cells 30 and 31: as built from the whole CI run of commit
1026e3e, and with end cells from runs of the pattern deck on the copies. Both used the former
settings (reltol 1e-3).

| Corner | Core, as built | Core, end cells | Cells 30, 31 in the pattern, as built | Pattern, as built | Pattern, end cells | Cells 30, 31, end cells |
|---|---|---|---|---|---|---|
| tt | 0.67 | 0.22 | +0.9, +1.7 | 2.27 | 1.73 | -1.7, +1.0 |
| ss_cold | 3.26 | 0.65 | +4.6, +4.2 | 4.64 | 1.40 | +0.8, -0.4 |
| ff_hot | 0.40 | 0.20 | -0.4, +0.9 | 1.65 | not run | |
| sf_hot | 0.99 | 0.20 | +2.8, +3.6 | 3.58 | 2.65 | +1.8, +1.7 |
| fs_cold | 1.56 | 0.34 | +3.2, +4.3 | 4.29 | 1.80 | +1.2, -0.5 |

Most of what remains in the pattern reads looks numerical. At the pattern deck's settings
(gear, `set xtrtol=7`, 2 ns longest step) each WR falling edge gets only 3 to 7 time points, and
the apparent fall times of identical pulse gates spread from about 45 to 88 ps. The stored value
of a cell follows its apparent fall time, with a correlation of -0.64 at tt and fs_cold and
-0.80 at sf_hot. The bow at ss_cold came mostly from the fit leaning on cells 30 and 31.
The pattern bench at reltol 1e-4 (doc/notes/pattern-tolerance.md) bears this out at tt: cells 0
to 29 lie within 0.4 mV of the fit there, and only cells 30 and 31 stand out, at 0.9 and 1.2 mV.
