# Word range of the register block

The modulator forms the divider's modulus as p = word_int − 16 + n in four bits, with n from
−3 to +4. Every modulus stays within 16 to 31 only while word_int − 3 ≥ 16 and word_int + 4 ≤ 31,
so the register block takes words with an integer part of 19 to 27, which is 19.0 up to 28.0
less one LSB (27.999999046). A write outside that range is refused: the word register keeps
its value, no restart is raised, and STATUS bit 16 (word_refused) is set. It stays set until a
control write with bit 10 (clear_refused) set, which acts once like clear_loss. A word inside
the range that no band reaches still goes to the search, which flags a range error at an end
band (case outside_below_ff writes 19.0).

| word | integer part | taken |
|---|---|---|
| 18.9, 18.999, 18.999999 | 18 | no |
| 19.0 | 19 | yes, the lowest |
| 27.0 | 27 | yes |
| 27.999999046 | 27 | yes, the highest |
| 28.0 and up | 28 to 31 | no |

## What failed

regs.sv took any 25-bit word. At 18.9 the modulator's n = −3 gives p = 15, so the divider
counts 31 instead of 15. At tt band 15 reaches 1890 MHz, so the search found a band, the loop
locked and then slipped about every 100 µs with no range error.

## Check

The bounds come from the RTL. tests/test_word_range.py runs rtl/mash111.sv in Icarus for
20 000 clk_div cycles a word and compares 16 + p with word_int + n every cycle:

| word | n seen | cycles where the modulus wrapped |
|---|---|---|
| 18.5 | −3 to +4 | 3 (first at cycle 6147) |
| 18.9 | −3 to +4 | 1 (first at cycle 10 243) |
| 19.0 | −3 to +3 | none |
| 19.5 | −3 to +4 | none |
| 27.5 | −3 to +4 | none |
| 27.999999 | −2 to +4 | none |
| 28.5 | −3 to +4 | 3 (first at cycle 6146) |

n reaches −3 at 19.0 and +4 at 27.5, so neither bound can move by a whole integer. A few words
just below 19.0 (18.999999 saw only −2 to +4 in this run) may never wrap, but the guard refuses
the whole integer part 18 rather than depend on how rarely −3 comes.

tests/rtl/tb_regs_range.sv writes 19.0, 18.9, 18.999, 18.999999, 27.0, 27.999999, 28.0,
31.999999 and 20.0 in turn, each after a clear, and reads the word and STATUS back. Refused
writes leave the word and set bit 16, taken ones change it, a clear resets the flag, and the flag
stays set through a later legal write. A planted fault on a copy (27 raised to 28 as the upper
bound) is caught. The datasheet's register table and its generator's check take the bounds from
regs.sv.

The logic bench's case word_refused_tt locks at 20.0, writes 18.9 and checks that no restart is
raised, the clk_div side keeps 20.0, the word reads 20.0, the flag is set, lock holds for 5 µs
in the same band with vtune inside the window, and clear_refused clears the flag with lock held.
