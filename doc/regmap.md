# TORIL logic register map

## 1. Bus

The registers sit in the clk domain (800 MHz) of toril_logic on a plain bus of an 8-bit address, 32-bit write
data, a write enable and 32-bit read data. A write takes effect at the rising edge of clk where `we` is high. Read
data is registered, so `rdata` holds the register at `addr` one clk cycle after the address is applied. Every
register resets to the value below on `rst_n`. Bits not listed read 0 and ignore writes.

## 2. Address map

The lane registers repeat at eight consecutive addresses, lane n at the base address plus n.

| address | name | access | content |
|---|---|---|---|
| 0x00 | ID | RO | 0x544F5231 |
| 0x01 | CONTROL | RW | lane enables, test mode, PRBS length, flag handling |
| 0x02 | RESTART | WO | restart of lanes, one bit a lane |
| 0x03 | TRIM_FORCE | RW | trim override enables, one bit a comparator |
| 0x04 | SUMMARY | RO | link up, FAIL and calibration done, one bit a lane each |
| 0x10 + n | STATUS | RO | sequencer state and cause, locks, FIFO of lane n |
| 0x20 + n | TRIM | RO | trim codes on the comparators' trim lines |
| 0x28 + n | CAL | RO | codes and flags found by the last calibration |
| 0x30 + n | TRIM_VALUE | RW | codes applied where TRIM_FORCE is set |
| 0x38 + n | CAL_CYCLES | RO | clk cycles of the last calibration |
| 0x40 + n | ERRORS | RO | PRBS bit errors (test mode) |
| 0x48 + n | SLIPS | RO, write clears | slips in LINK_UP |

## 3. Fields

Trim codes are 7-bit fields {sgn, t5..t0} as the comparator's trim lines take them: sgn = 1 for a negative code,
t5..t0 the magnitude (-63..+63). Comparator k of a lane (k = 0, 1, 2) takes the bits below.

| register | bits | field | reset |
|---|---|---|---|
| CONTROL | 7:0 | enable, one bit a lane; a lane with enable low waits in RESET | 0xFF |
| CONTROL | 8 | test: PRBS in place of user data; CHECK waits for PRBS lock, and its loss is a slip | 0 |
| CONTROL | 9 | prbs15: PRBS15 in test mode (PRBS7 when 0) | 0 |
| CONTROL | 10 | flag_ignore: a flagged comparator does not stop the lane in CAL | 0 |
| RESTART | 7:0 | a 1 sends the lane to RESET and clears its cause (one-cycle pulse) | 0 |
| TRIM_FORCE | 3n + k | TRIM_VALUE replaces the calibration code of comparator k of lane n | 0 |
| SUMMARY | 7:0 | lane in LINK_UP | 0 |
| SUMMARY | 15:8 | lane in FAIL | 0 |
| SUMMARY | 23:16 | calibration done | 0 |
| STATUS | 2:0 | state (section 4) | 0 |
| STATUS | 7:4 | cause of the last FAIL (section 5) | 0 |
| STATUS | 8 | calibration done | 0 |
| STATUS | 9 | rx_gear locked (synchronised) | 0 |
| STATUS | 10 | marker slot found | 0 |
| STATUS | 11 | PRBS checker locked | 0 |
| STATUS | 15:12 | rx_gear bit offset | 0 |
| STATUS | 19:16 | FIFO fill, words | 0 |
| STATUS | 20 | FIFO overflow (sticky until the next ALIGN) | 0 |
| STATUS | 21 | FIFO underflow (sticky until the next ALIGN) | 0 |
| STATUS | 23:22 | far end's sideband {rx_ready, tx_on} | 0 |
| TRIM, CAL, TRIM_VALUE | 8k+6 : 8k | code of comparator k | 0 |
| CAL | 26:24 | flag: the range end or the step limit came first | 0 |
| CAL | 29:27 | step limit (80 steps) reached | 0 |
| CAL_CYCLES | 9:0 | cycles with cal high (1.25 ns each) | 0 |
| ERRORS | 15:0 | wrong bits while the PRBS checker was locked, saturating, cleared by rst_n | 0 |
| SLIPS | 15:0 | slips counted, saturating; any write clears it | 0 |

## 4. States

The sequencer of each lane starts in RESET after `rst_n` and after a restart.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | hold, tx_rst, rx_rst | 16 cycles passed, enabled and ck1g6 seen running |
| 1 | CAL | hold, tx_rst, rx_rst, cal | offset_cal is done (FAIL if a comparator is flagged) |
| 2 | TX_PATTERN | TX on, rx_rst until the far TX reports on | four rck1g6 activity edges seen |
| 3 | ALIGN | realign and FIFO flush for 12 cycles | lock and FIFO words held for 40 cycles |
| 4 | CHECK | sideband asks the far TX for data | 64 good words in a row |
| 5 | LINK_UP | user data or PRBS | a slip (back to ALIGN, or TX_PATTERN if rck1g6 stopped) |
| 6 | FAIL | hold, tx_rst, rx_rst | a restart |

## 5. Cause codes

The time-out of each state is counted in clk cycles from its entry. LINK_UP has no time-out; the fourth slip
within a window of 65536 cycles ends it instead. FAIL waits for a restart.

| code | cause | state | limit |
|---|---|---|---|
| 0 | none | | |
| 1 | RESET_TXCLK: ck1g6 not seen running | RESET | 256 |
| 2 | CAL_TIMEOUT: offset_cal not done | CAL | 512 |
| 3 | CAL_RANGE: a comparator held at +63 or -63 | CAL | |
| 4 | CAL_STEPS: a search ran out of its 80 steps | CAL | |
| 5 | TXP_PEER: the far TX never reported on | TX_PATTERN | 4096 |
| 6 | TXP_RCLK: rck1g6 never ran | TX_PATTERN | 4096 |
| 7 | ALIGN_LOCK: rx_gear not locked | ALIGN | 1024 |
| 8 | ALIGN_FILL: locked, but the FIFO gave no word | ALIGN | 1024 |
| 9 | CHECK_MARKER: the marker slot not found | CHECK | 1024 |
| 10 | CHECK_PRBS: the PRBS checker not locked (test mode) | CHECK | 1024 |
| 11 | SLIP_LIMIT: four slips within 65536 cycles | LINK_UP | |

Code 4 cannot occur with the search starting at code 0, because the range end comes after 63 steps.
