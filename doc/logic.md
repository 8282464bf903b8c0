# Logic

The logic calibrates the oscillator's band and the ring's code at power-up, closes the loop, turns
injection on, and then keeps the ring's code on 800 MHz from the replica ring while the chip warms. It
also watches the reference and recovers from its loss without a new search. It is synthesisable
SystemVerilog in `rtl/`, top module `octant_logic`, one part a file.

| file | part |
|---|---|
| `octant_logic.sv` | top: resets, toggles, counters, crossings, output muxes |
| `octant_sequencer.sv` | start-up, closing, recovery and failure sequence |
| `octant_search.sv` | SAR with the final neighbour step, used for the band and the ring |
| `octant_tracking.sv` | ring-code tracking on the replica's count |
| `octant_detector.sv` | lock and loss-of-reference detector, pump and injection enables |
| `octant_counter.sv` | edge counter with a window handshake |
| `octant_registers.sv` | 8-bit register bus |
| `octant_sync.sv`, `octant_reset_sync.sv` | two-flop synchroniser, reset synchroniser |

## Ports

| port | dir | domain | use |
|---|---|---|---|
| `clk_ref` | in | | 50 MHz reference |
| `fb100`, `fb50` | in | | oscillator / 16 (band counter), / 32 (lock detector) |
| `clk_ring`, `rep_ring` | in | | main ring / 8, replica ring / 8 |
| `rst_n` | in | async | reset, released per domain by its own synchroniser |
| `sel we addr[3:0] wdata[7:0]`, `rdata[7:0]` | in, out | `clk_ref` | register bus, `rdata` registered one cycle after a read |
| `band[3:0]` | out | `clk_ref` | oscillator bank |
| `icp_trim[1:0]` | out | `clk_ref` | pump current step for the band in use (search trial or override), a flop one cycle behind `band` |
| `rcode[5:0]`, `rcode_rep[5:0]` | out | `clk_ref` | main and replica ring codes |
| `vt_force` | out | `clk_ref` | vtune held at `vmid` (band search, failure) |
| `cp_en`, `inj_en` | out | `clk_ring` | pump and injection enables, flops on `clk_ring` |
| `div_rstb` | out | `clk_ref` | feedback divider reset, low two cycles to realign fb50 |
| `pd` | out | `clk_ref` | CONTROL bit 0, to `octant_top`'s `pd`: it turns off the bias currents and resets the dividers. The CML-to-CMOS buffers stay self-biased and keep drawing current, and ph0 to ph7, `clk_ring` and `rep_ring` are undefined while `pd` is high; no bench has held the whole chip with `pd` high, so its supply current there is not known |
| `locked`, `cal_fail` | out | mixed | status |

## Sequence

| state | code | outputs | leaves when |
|---|---|---|---|
| QUALIFY | 0 | `vt_force` | 16 reference cycles with no loss |
| BIAS | 1 | `vt_force` | 100 cycles (2 us); both searches start |
| SEARCH | 2 | `vt_force` | band search done |
| CLOSED | 3 | `cp_en`, lock windows | PLL lock and ring search done; 500 unlocked cycles (10 us) are a failure (below) |
| INJECT | 4 | `cp_en`, `inj_en` | ring lock; 500 cycles without it go to FAILED; an unlock |
| LOCKED | 5 | `cp_en`, `inj_en`, tracking | a loss of reference or an unlock |
| RECOVER | 6 | codes held, pump off | reference back, lock windows cleared, 8 cycles |
| REALIGN | 7 | `div_rstb` low | 2 cycles, then CLOSED |
| FAILED | 8 | `vt_force`, `cal_fail` | reset, restart or `pd` set |
| OFF | 9 | `pd` | `pd` cleared |

The band and ring searches start together. The loop closes as soon as the band search ends, so PLL
acquisition runs beside the rest of the ring search. A loss of reference during QUALIFY, BIAS or SEARCH
aborts both searches and starts again from QUALIFY. A loss after the loop has closed goes to RECOVER,
and restarts the ring search if it had not finished. Injection returns on PLL lock alone, and ring lock
is confirmed after it (R2).

An unlock is `pll_lock` low for one lock window (64 reference cycles) in INJECT or LOCKED with the
reference present, as a railed vtune gives (D5). The first is handled as a loss: `locked` falls, the pump
and injection requests are withdrawn (both enables drop at a `clk_ring` edge), tracking stops, the codes
are held, and RECOVER and REALIGN run as after the reference's return. A second failure before LOCKED is
reached again (no PLL lock within the 10 us of CLOSED, or another unlock) searches the band again, the
ring keeping its code; from that search on, a failure repeats the band search once, then FAILED. Any
other failure (no unlock before it) repeats the band search once, then FAILED, as at power-up. The sticky
lost-lock bit is set on the `pll_lock` fall as before.

## Searches and tracking

Both searches run the rules of `octant/rules.py` exactly: a SAR from the top bit, then the SAR's code
counted over the final window, then its neighbour across the crossing, and the nearer count wins (a tie
keeps the SAR's code).

| search | counted clock | SAR window | final window | target counts |
|---|---|---|---|---|
| band (falls with code) | rising edges of `fb100` | 128 cycles | 128 cycles | 256, 256 |
| ring (rises with code) | both edges of `clk_ring` | 100 cycles | 250 cycles | 400, 1000 |

Both rings get the same code during the ring search, and the replica is counted on the same gate. At the
chosen code the tracking target is `R0 + 1000 - M0` (replica and main counts over the final window).
Tracking counts the replica over 250-cycle windows. When the count is off the target by more than 4
counts (0.4 %), the replica moves to the neighbour toward the target and is counted again, and the main
code follows only when that count is nearer by 2 counts or more. A loss of reference sets a sticky void
flag that the decision checks first, so a window spanning an outage never decides, and tracking starts
again with fresh windows after relock (T4).

## Lock and loss of reference

The reference and fb50 each toggle a flop in their own domain. Both toggles cross into `clk_ring`
through two flops and are counted as changes, so a reference phase-locked to `clk_ring` is never
sampled at one fixed phase (R6).

| check | window | pass |
|---|---|---|
| PLL lock | two successive windows of 64 reference periods | fb50 periods 63 to 65 |
| ring lock (injection on) | 64 fb50 periods, which are 128 fb100 periods | `clk_ring` cycles 127 to 129 |
| loss of reference | 8 `clk_ring` cycles without a reference change (4 periods at 100 MHz) | |

Once locked, one failed window drops `pll_lock` and the next passing window restores it (two failed
windows in a row need two passing ones again). The sequencer takes `pll_lock` low for 68 reference
cycles (the window after the fall, and 4 cycles for the crossing) as an unlock, so a window spoilt by
missing reference edges is not one.

On a loss, `cp_en` and `inj_en` drop at the next `clk_ring` edge. Both stay off after the reference
returns until the sequencer has withdrawn its request, so they come back only through RECOVER and
REALIGN. Because `clk_ref` stops with the reference, `locked` is cleared from the `clk_ring` side
during an outage.

## Clock domains and crossings

| from | to | signal | scheme |
|---|---|---|---|
| `clk_ref` | `fb100`, `clk_ring`, `rep_ring` | counter gates | two flops; rising and falling halves each have their own |
| counters | `clk_ref` | gate acknowledge | two flops; counts read only after the acknowledge falls (static) |
| `clk_ref`, `fb50` | `clk_ring` | reference and feedback toggles | two flops, counted as changes |
| `clk_ref` | `clk_ring` | measure, pump and injection requests, four override bits | two flops each, static levels |
| `clk_ring` | `clk_ref` | loss toggle | two flops and an edge detector, an event that waits for `clk_ref` to run |
| `clk_ring` | `clk_ref` | `ref_lost`, `pll_lock`, `ring_lock` | two flops each |

During the searches `fb100` reaches about 112 MHz and `clk_ring` about 134 MHz (code 63 at tt), so the
counters and their synchronisers must be timed at those periods (R10); everything else runs at or below
100 MHz. The flow times them at the benches' tops at ff, which lie higher (Flow, below).

## Flow

`make flow` (`flow/flow.sh`, on 2 cores) takes the RTL through OpenROAD-flow-scripts on sky130hd
(`flow/config.mk`: Yosys's `read_slang`, `SYNTH_ARGS = -noabc`, synthesis on the typical library,
`CORNERS = slow fast`) to a routed GDS in `build/flow/`, then checks what the flow left: setup at the slow
corner and hold at the fast one on the routed block's OpenRCX parasitics, the router's DRC count and
KLayout's `sky130A_mr.drc` (front and back end, off-grid) on the GDS with its pins copied from datatype 16
onto the drawing layers, Magic's extraction of the GDS against the routed netlist (with power) in netgen,
and OpenROAD's `check_antennas`. The bench `flow` of `signoff/octant.toml` runs the same script.

Corners: `sky130_fd_sc_hd__ss_100C_1v60` and `ff_n40C_1v95`, beyond the specification's 1.71 to 1.89 V
on both sides. `set_timing_derate` in the SDC puts 5 % on every cell and wire delay (late 1.05, early
0.95), so the flow's own repairs see it too.

| clock | period | clocks | taken from |
|---|---|---|---|
| `clk_ref` | 20 ns | sequencer, searches, tracking, registers | the 50 MHz reference |
| `fb100` | 8.3 ns | band counter | band 0 at ff with vtune at 1.6 V, 1.91 GHz / 16 (tuning curves at ff) |
| `fb50` | 16.6 ns | the feedback toggle | `fb100` / 2 |
| `clk_ring` | 6.4 ns | ring counter, detector, `cp_en`, `inj_en` | the bank's top at ff, 1232 MHz / 8 (row bank_top, 54.0 %, CI check at d7143fa) |
| `rep_ring` | 6.4 ns | replica counter | as `clk_ring`: the replica gets the trial codes during the ring search |

A port carries one clock, so the detector is timed at the ring's search period with the ring counter; it
runs on the same clock through the ring search.

| exception | paths | what stands behind it |
|---|---|---|
| false path | `clk_ref` into the counters' gate flops (`rise_meta`, `fall_meta`) and the detector's `octant_sync` first flops | two-flop synchronisers |
| false path | `fb50` into `detector.sync_feedback` | two-flop synchroniser |
| false path | `fb100`, `clk_ring`, `rep_ring` into the `clk_ref` synchronisers (acknowledges, `ref_lost`, loss toggle, `pll_lock`, `ring_lock`) | two-flop synchronisers |
| max delay 20 ns, no hold check | counts (`rising`, `falling`) into `clk_ref` | the window handshake: a count is read three `clk_ref` edges after its acknowledge falls |
| false path | from `rst_n` | the reset synchronisers; each domain's own reset is timed (recovery, removal) |
| max delay 10 ns, no output delay | to `locked` | an asynchronous status, the sequencer's state gated by the detector's hold, which its reader synchronises |

The bus inputs and the `clk_ref` outputs have 20 % of the reference period outside the block, `cp_en` and
`inj_en` 20 % of the ring's, and every output 20 fF.

Run: `signoff sim signoff/octant.toml flow` at ce2d0de (`make flow` on the same tree gave the same figures).

| figure | value |
|---|---|
| worst setup slack, slow corner, derated | 0.82 ns (`clk_ring`: the PLL lock window's compare into `detector.first_pass`; 1.11 ns without the derate) |
| by group | `rep_ring` 2.87, `fb100` 4.87, `clk_ref` 7.12, `fb50` 15.51, the counts' max delay 3.35, recovery 2.04 ns |
| worst hold slack, fast corner, derated | 0.13 ns (a reset removal; the worst data hold 0.17 ns, `clk_ring`) |
| DRC | 0 (detailed route 0, KLayout 0) |
| LVS | 0: circuits match uniquely |
| antennas | 0 (one diode placed by the flow) |
| cells | 3,054 (414 flops), besides 855 taps and 6,020 fill cells; 29,442 um2 of cells, die 257.5 x 257.5 um, 46 % utilisation |
| time | 7.1 minutes on 2 cores, 6 of them to the GDS |

The routed block is in `doc/plots/logic_layout.png` (the flow's own picture, `make flow-plot`).

The requests `measure`, `cp_request` and `inj_request` are decoded from the sequencer's state, so they
are registered on `clk_ref` before they cross to the detector's synchronisers: a decode can glitch when
several state bits change (review D26). The figures above were taken before that change; with it, the
`.ci/run` at commit 3028c5d read 0.80 ns of setup slack and 0.12 ns of hold slack, with no DRC, LVS or
antenna errors.

## Pump trim

`icp_trim[1:0]` steps the pump's current in `octant_bias` (about +14 % a unit, bit 1 two units) so that
Icp Kvco stays flat where the band code shows the capacitors' corner (`doc/blocks.md`, pump trim). It is
a flop on `clk_ref` that takes the table's value of `band` as the outputs give it (search trial or band
override), so it follows every band trial one reference cycle later; during the band search the pump is
off, and the step is in place before the loop closes. The register override (OVERRIDE_ENABLE bit 6,
ICP_TRIM_VALUE) replaces the table; ICP_TRIM reads the trim in use. Reset gives 1, the value for band 0.
Trim 3 is reached by the register override alone.

| band | 0 to 3 | 4 to 10 | 11 | 12 to 15 |
|---|---|---|---|---|
| `icp_trim` | 1 | 0 | 2 | 0 |

`octant/rules.py` `icp_trim(band)` holds the same table for the benches. The cocotb case
`test_pump_trim_follows_band` checks the output against it at every band trial of a search and for all 16
band codes by override, then the trim's own override and read-back; `tests/test_pump_trim.py` runs that
case under pytest and checks that the loop deck's decoding of `band_code` gives the same table.

## Registers

| address | name | access | bits |
|---|---|---|---|
| 0x0 | CONTROL | rw | 0 `pd` (bias currents off, dividers reset), 1 restart (write 1, reads 0), 2 tracking enable (reset 1) |
| 0x1 | STATUS | ro, bit 3 write 1 to clear | 0 locked, 1 loss of reference, 2 done, 3 lost lock (sticky), 4 `cal_fail`, 5 PLL lock, 6 ring lock |
| 0x2 | BAND | ro | band in use |
| 0x3 | RCODE | ro | main ring code |
| 0x4 | RCODE_REP | ro | replica code |
| 0x5 | OVERRIDE_ENABLE | rw | 0 band, 1 rcode, 2 rcode_rep, 3 `inj_en`, 4 `cp_en`, 5 `vt_force`, 6 `icp_trim` |
| 0x6 | OVERRIDE_LEVEL | rw | 3 `inj_en`, 4 `cp_en`, 5 `vt_force` |
| 0x7 | BAND_VALUE | rw | band override |
| 0x8 | RCODE_VALUE | rw | main code override |
| 0x9 | RCODE_REP_VALUE | rw | replica code override |
| 0xA, 0xB | TARGET | ro | tracking target, low byte and bits 12:8 |
| 0xC | STATE | ro | sequencer state code |
| 0xD | ICP_TRIM | ro | bits 1:0 pump trim in use |
| 0xE | ICP_TRIM_VALUE | rw | bits 1:0 pump trim override |

## Bench and results

The cocotb bench (`tests/logic/logic_bench.py`) closes the logic around `octant/plant.py`. The plant
generates the five clocks from the oscillator's frequency at `vmid` for each band while `vt_force` is
high, a second-order acquisition to 1.6 GHz once the loop closes (or to the rail it cannot leave), the
held frequency while `cp_en` is low, fb50 restarting `div_realign_s` after the reference edge that releases `div_rstb` (the divider bench's mean at the corner, `doc/blocks.md`), and the rings' free runs by code and temperature. A test can
rail vtune with the reference running (`Plant.rail_vtune`, `release_vtune`): the closed loop then
settles on the band's low or high rail, which puts fb50 1.8 or 2.0 counts a window off. The cocotb cases carry -0.094 %/C, the ring before commit 1df2f8b, whose free run moved about ten times as fast as the present ring's, so the tracking test's temperature ramp crosses more codes than the present ring would; the model bench's plant carries -0.0095 %/C, the present ring's steeper side at tt (bank bench, `octant/loop.py`). The lock and relock cases hold one temperature, so the slope enters only the tracking test's ramp. The
main ring runs at exactly the oscillator / 2 while injected within 3 % of its free run. Its parameters
(`tests/cases/logic_typical.json`) are typed from the model bench's tt run at commit 4eb7cbd; the
nearer-neighbour cases are scaled from a fixed plant (`tests/cases/plant_known.json`, an earlier loop
bench run at tt), so each lands on its intended side of a count. Every search is checked
against every outcome that the rules can give when a window's count reads one high, as the RTL's
counters can.

`make logic` (or `python3 -m octant.logic`) runs each test in a simulator of its own and prints
`failures` and `tests`. `octant.logic.lock_times(parameters, folder)` runs the lock and relock cases
with the model bench's parameters and returns `{"lock_us", "relock_us"}`.

Run: `signoff sim signoff/octant.toml logic` on commit c76ecb3, typical parameters from the model bench's tt
run; Icarus Verilog 13, cocotb 2.1. The model bench's own lock cases, on each corner's trials, read the
same lock time and 4.27 to 4.29 us of relock (`doc/model.md`).

| figure | measured | limit |
|---|---|---|
| tests | 17 | at least 12 |
| failures | 0 | 0 |
| lock from power-up | 27.34 us | 40 us |
| relock from the reference's return | 4.27 us | 10 us |
| run time, one core | 111 to 129 s (3 min 25 s under `signoff sim`) | about 5 minutes |

With the realignment delay (0.592 ns, the tt model bench's divider bench at e0b7a11): `signoff sim
signoff/octant.toml logic` on commit ffa861c, 14 tests, 0 failures, lock 27.34 us, relock 4.29 us; the
restart now comes with the releasing reference edge, where the plant before put it one period later.

The lock sequence of the same run at b8ba5ee is plotted in `doc/plots/logic_lock.png` (oscillator,
main ring, band and ring code against time). The lock time is 2.3 us of qualification and bias, 23 us of ring search (with the band search, loop
acquisition and PLL lock beside it), then injection and one ring-lock window of 1.3 us. The relock is
the realignment, two PLL lock windows (2.6 us) and one ring-lock window.

Tracking from a search at -40 C through a ramp to 125 C over 800 us stepped the main code once at a
time from 22 to 39, never back, and the main ring's free run stayed within half a step, 0.3 % of
counting and margin, and 15 us of ramp of 800 MHz at every 10 us sample.

The unlock (D5) is covered by three tests, run by `signoff sim signoff/octant.toml logic` on commit
194478c (17 tests, no failures, lock 27.34 us, relock 4.27 us, 247 s on a shared machine).
`test_unlock_with_reference_present` rails vtune low: `locked` fell 1.31 us after `pll_lock`, injection
and pump dropped, the divider was realigned, and PLL lock, injection, ring lock and `locked` followed in
that order, 4.17 us after the rail was released, with no search, the ring's code unchanged and no
tracking window opened. `test_unlock_second_failure_searches_band` holds the rail high through the
recovery: no PLL lock in the 10 us after the pump returned, then one band search as the rules decide, no
ring search, and the same order to `locked`. `test_unlock_that_cannot_recover` holds the rail for good:
the recovery, two band searches 10 us of loop time apart, then `cal_fail`. `test_missing_reference_edges`
now also requires a spoilt lock window that does not drop `locked` (it failed on the detector without
the one-window restore). On scratch copies of 6da1e30 all three new tests failed on the sequencer
without the unlock and with the unlock acted on at the fall; the third with the band search after the
second failure counted as the repeat; the second and third with the second failure going to FAILED.

Yosys (`read_slang`, `synth -top octant_logic`, `check -assert`) reports no problems and no latches:
2,541 generic cells, 409 of them flops (at 194478c).

2,505 generic cells, 399 of them flops; with the pump trim (branch icptrim at ddff847) 2,506 cells, 404
of them flops.

With the pump trim, `signoff sim signoff/octant.toml logic` on branch icptrim at ddff847 read 15 tests
and 0 failures (the new `test_pump_trim_follows_band` among them), lock 27.34 us and relock 4.27 us as
before, 56 s on one core.

The planted fault `tests/faults/ring_search_no_neighbour.patch` drops the final neighbour step, so the
search keeps the SAR's code. With it applied to a copy of the RTL of b55f7de the bench printed `failures = 6`: the
lock from power-up, the loss in each search and the three nearer-neighbour tests caught it. With the
tracking's void check removed instead, the test of a loss in a tracking window's last cycles fails (the
replica stepped on the swollen count). On a copy of 194478c the patch still applies (`git apply --check`) and
the bench printed `failures = 8`: the same six, and the unlock tests that search the band again.
