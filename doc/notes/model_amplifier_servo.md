# Model bench rejecting good mismatch samples

The first whole `signoff run signoff/hearef.toml` with the model bench, on the working tree just before commit ce5c219, measured 28 of 30 mismatch samples of tc_trimmed_mismatch. Sample 11 stopped with "the amplifier holds pg -1.06 mV from its target at 125 C". With that check replaced by a gain check, `signoff sim signoff/hearef.toml model --corner tt` on commit ce5c219 stopped sample 27 with a gain of -5.8e4 at 95 C.

Cause: the bench servo sets V(inp) - V(inn) = pg_target - V(pg), so pg always sits off its target by exactly the amplifier's input error. A check that pg lies within 1 mV of its target was therefore a check on the offset, and a 1.06 mV sample failed it. The gain read from the three pg settings failed for a different reason. The amplifier's DC gain is so high (above 1e5) that 60 mV of pg moves its input error by well under a microvolt, below the resolution of the DC solution, so the gain came out with either sign.

Fix: the servo stays as it is, Vos is read at the pg where the amplifier actually sits, and the linear-range check is the input error itself (at most 20 mV, against about 1 mV at the worst sample). No separate gain is read. All 30 samples give a figure in the `make datasheet` run of commit 12fb72c.
