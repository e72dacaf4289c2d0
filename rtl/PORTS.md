# Logic ports and sequencing

mesaclk_ctrl is the logic's top. Every register runs on the rising edge of ref_clk except the lock detector's fb counter (rising edge of fb), its capture register and the TDC controls (falling edge of ref_clk). A cycle below is one ref_clk period, 4 ns at 250 MHz.

## Ports

| Port | Dir | Width | Reset | Function |
|---|---|---|---|---|
| ref_clk | in | 1 | | 250 MHz reference |
| rst_n | in | 1 | | power-on reset, asserts asynchronously, released through a two-stage synchroniser on ref_clk |
| fb | in | 1 | | divider output, clocks the lock detector's Gray counter only |
| tdc_cnt | in | 7 | | TDC counts cnt6..cnt0 |
| tdc_ovf | in | 1 | | TDC overflow |
| tdc_ph | in | 8 | | TDC ring state tph7..tph0 |
| bus_we | in | 1 | | write strobe, sampled on the rising edge of ref_clk |
| bus_addr | in | 3 | | register address |
| bus_wdata | in | 16 | | write data |
| bus_rdata | out | 16 | | read data of bus_addr, combinational |
| ring_en | out | 1 | 0 | ring and phase buffers on |
| loop_en | out | 1 | 0 | detector and pump on |
| bias_en | out | 1 | 0 | bias on |
| preset | out | 1 | 0 | both filter plates driven to vpre |
| hold | out | 1 | 0 | standby divider on both plates |
| band | out | 4 | 0 | band code applied, 0 the fastest |
| tsign | out | 1 | 0 | trim sign applied, 1 the up branch |
| trim | out | 31 | 0 | thermometer trim applied |
| swallow | out | 3 | 4 | S = N - 12 |
| div_rst_n | out | 1 | 0 | divider reset, low holds the swallow counter |
| tdc_swap, tdc_arm, tdc_clr | out | 1 each | 0 | TDC order, window enable, clear (falling edge of ref_clk) |
| locked | out | 1 | 0 | STATUS.locked |

Every output but bus_rdata and the TDC controls comes straight from a register on the rising edge of ref_clk. These registers reset as soon as rst_n falls. The calibration and the TDC measurement reset synchronously, so the TDC controls take their reset values on the first falling edge of ref_clk with rst_n low, and TDCN and TDCS on bus_rdata on the first rising edge. The first state after reset is taken on the third rising edge after rst_n rises.

## Registers

Writes of read-only registers and bits are ignored, and read-only and unused bits read 0.

| Address | Register | Bits | Access | Reset | Content |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 standby, 2 cal_en, 3 band_force, 4 trim_force, 5 track_en | rw | 0x0025 | |
| 1 | NSEL | 2:0 | rw | 4 | N - 12. A written value above 6 (the whole 16-bit word) is stored as 6 and sets reg_err. Every write, even of the same value, starts a full band search and calibration |
| 2 | BAND | 3:0 | rw | 0 | reads the band applied to the core. A write sets the band applied while band_force is set |
| 3 | TRIM | 4:0 code, 5 sign | rw | 0 | reads the code and sign applied to the core. A write sets the code applied while trim_force is set |
| 4 | CALK | 9:0 | rw | 224 | K in 1/16 count units. A write whose bits 9:0 are 0 stores 224 and sets reg_err |
| 5 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 cal_range, 4 lol, 5 reg_err | r, bits 4 and 5 write 1 to clear | 0 | |
| 6 | TDCN | 15:0 | r | 0 | last normal-order count, two's complement |
| 7 | TDCS | 15:0 | r | 0 | last swapped-order count, two's complement |

| Status bit | Meaning |
|---|---|
| locked | the sequencer is in RUN: the lock detector has seen four equal windows and no slip since |
| cal_done | the last calibration ended (one or two steps) and its code is applied, also while it tracks |
| cal_fail | the last calibration's fit failed, or a calibration was aborted by a loss of lock or a TDC overflow, or a tracking run overflowed |
| cal_range | the last step or tracking run asked for a code beyond 31 |
| lol | sticky. Set when lock is lost in RUN (a slip of two counts) and when lock does not follow the retry on the neighbouring band |
| reg_err | sticky. Set by a write of NSEL above 6 or of CALK 0 |

A write of STATUS with bit 4 or 5 set clears that bit. A set and a clear in the same cycle leave the bit set.

The core's band is BAND while band_force is set and the sequencer's band otherwise. The core's trim and tsign are TRIM while trim_force is set and the calibration's code otherwise. Both pass through a register, so a change reaches the core one cycle after the write. STATUS bits 1 to 3 pass through a register beside the code, so cal_done and the final code reach STATUS, TRIM and the core on the same edge.

## Sequencer

| State | bias_en | hold | preset | ring_en | div_rst_n | loop_en | Cycles | Next |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 0 | 0 | while enable is low | BIAS, or STANDBY with standby set |
| BIAS | 1 | 1 on wake, else 0 | 0 | 0 | 0 | 0 | 4 | PRESET |
| PRESET | 1 | 0 | 1 | 0 | 0 | 0 | 8 | RING |
| RING | 1 | 0 | 1 | 1 | 0 | 0 | 8, or 1 after REPRESET | SEARCH, CHECK on wake, or RELEASE with band_force |
| SEARCH | 1 | 0 | 1 | 1 | 1 | 0 | 4 or 5 counts of 6 + 64 + 2 | PICK |
| PICK | 1 | 0 | 1 | 1 | 1 | 0 | 1 | RELEASE |
| CHECK | 1 | 0 | 1 | 1 | 1 | 0 | one count of 6 + 64 + 2 | RELEASE, or SEARCH |
| RELEASE | 1 | 0 | 1 | 1 | 0 | 0 | 2 | ACQUIRE |
| ACQUIRE | 1 | 0 | 0 | 1 | 1 | 1 | until lock, at most 500 | RUN, or REPRESET |
| REPRESET | 1 | 0 | 1 | 1 | 0 | 0 | 8 | RELEASE on the retry, else RING |
| RUN | 1 | 0 | 0 | 1 | 1 | 1 | in lock | REPRESET on a slip or an NSEL write |
| STANDBY | 0 | 1 | 0 | 0 | 0 | 0 | while standby is set | BIAS (wake) |

The outputs follow the state one cycle later, because each is registered from it.

From reset the sequencer enters OFF and, with enable set (its reset value), starts at once. A clear of enable sends every state to OFF, and a set of standby with enable set sends every state to STANDBY. REPRESET presets the filter with the ring running, either for the retry or ahead of a new band search. The divider is released (div_rst_n rising) on the same rising edge of ref_clk on which loop_en rises and preset falls.

Each count of SEARCH and CHECK waits 6 cycles after the band is set, counts fb edges over 64 cycles and takes 2 cycles to decide. The target is 64. The search is a binary search from band 8 down to band 0: a trial band is kept when its count is 64 or more (it is at least as fast as the target). It ends with the slowest band r whose count is at least 64 and with r + 1, whose count is below, both already counted. When no trial was kept, band 0 gets a fifth count. The band picked is the one of r and r + 1 whose count is nearer 64 (r on a tie), and the band step kept for the wake check is the difference of their counts (4 when band 15 was picked with no slower band counted). The neighbouring band for the retry is the other one of the pair.

ACQUIRE waits for the lock detector. If lock does not come in 500 cycles (2 us), the first time the band moves to the neighbour and the sequencer passes through REPRESET to RELEASE. The second time lol is set and the sequencer passes through REPRESET to a new band search. With band_force set the search is skipped, BAND is applied and there is no retry.

In RUN, a slip sets lol and starts a new band search. After each band search (or a skipped one) the calibration is started 64 cycles after lock is reached, if cal_en is set. The wait lets the loop's phase settle, because four equal counts still allow a phase error of several ns. A write of CTRL that sets cal_en from 0 also starts it in RUN.

CHECK counts the kept band at vpre once. A count that differs from 64 by more than half the kept band step moves the band by one (up when the count is high, down when it is low), and by more than one band step starts a full band search and calibration in place of the release. An NSEL write made in standby, or a standby entered before any band search had finished, gives a full search on wake in place of the check. An NSEL write in OFF, BIAS, PRESET or RING is kept for the search that follows, and in any later state it sends the sequencer to REPRESET.

## Lock detector

The fb counter is a 9-bit Gray counter clocked by fb, captured on the falling edge of ref_clk and synchronised by two registers on the rising edge. The detector runs in ACQUIRE and RUN only, and it compares the fb count with 32 over consecutive 32-cycle windows. Four equal windows in a row give lock. In lock it adds each window's difference to a running sum, and a sum of 2 or -2 is a slip, which drops lock. The sequencer's counts use the same synchronised count, over 64 cycles.

## Calibration in the top

The calibration pauses while trim_force is set and from standby entry, or an NSEL write, until 64 cycles after RUN is reached again. A pause cancels a TDC measurement in progress, which is made again after the pause, holds the settling waits and tracking, and keeps the code. A division that has already started finishes, and its code is applied. A loss of lock outside a pause aborts a calibration (cal_fail set, code 0, cal_range cleared) and ends a tracking run with the code kept. TDC clear is held high in STANDBY.

## Reset test

You run the reset test from the repository's root with Icarus:

```
iverilog -g2012 -o build/reset_tb.vvp tb/reset_tb.sv rtl/*.sv
vvp -n build/reset_tb.vvp
```

The test runs mesaclk_ctrl with fb at the reference rate through a power-on reset, power-up and calibration, writes of every register (NSEL of 7 and CALK of 0 among them), standby and wake, and a reset asserted in lock. From the second rising edge of ref_clk with rst_n low to the end it watches every output bit on both clock edges and on every change, and in both resets it checks the outputs and a read of every register against the reset values above.

It prints `logic.reset_unknowns = N` on stdout, where N is the number of output bits that were ever x or z, and on a pass that is its only line there. Progress and each unknown bit go to stderr. When N is above 0, a reset value is wrong, or lock or a calibration does not come within 3000 cycles, it ends with $fatal after the figure, which adds a FATAL message on stdout and exits with 1.
