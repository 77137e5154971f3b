# Model bench: line ramp and comparator runs on the stacked bias and the larger comparator

The CI run of commit c670a91 stopped the model and agreement benches at ss and ff. At ss, band 14's line ramp at 105 C read its second and third running edges 0.1 ps apart (783.4 and 783.5 ps) at vctrl 0.42 and 0.49 vdd, so the delay did not fall as vctrl rose. On the stacked bias that band's delay at ss is about 1.6 to 1.7 periods, and its first running edges still ran on band loads settling from the idle line. The ramp of a band longer than 1.5 periods now starts four periods in instead of two, and the edges before it are merged as one point, as before. Band 14 at ss then reads 890.8 ps at 0.29 vdd (the merged point), 782.2 ps at 0.49 vdd and falls from there, and the model bench meets every row at tt, ss and ff (`signoff sim signoff/horvek.toml model --corner C`, schematic, working tree on commit c670a91 with this change: bandwidth 67.3, 40.2 and 106.7 MHz, lock in 443 cycles, 491 at ff and 1.6 GHz).

At ff the comparator threshold run stopped with "timestep too small" on ref_hi, with the 32-fin comparator input pair. A 2 ps largest step stopped at ss and ff too, and a 1 ps largest step with a 0.5 ps first step ran through at tt, ss and ff, for the model's and the agreement bench's decks alike (hand runs of those decks from the CI run's folders), so the run takes 1 ps. With it the model bench at ff meets every row (`signoff sim signoff/horvek.toml model --corner ff`, schematic: bandwidth 106.7 MHz, lock in 443, 491 and 443 cycles).
