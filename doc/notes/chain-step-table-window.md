# Chain: the driver step table ended too soon

The driver step table of the code chain drives the pad from level 0 to 3 at 30 ps and back at 160 ps, and the model reads each edge up to 50 ps of settled level after it. With the per-fin device loads and the pre-drivers sized for them, the pad crossed half swing about 90 ps after its decode line at ss_100c, so the fall left only 46 ps before the table's end at 300 ps, and the model's parameter build stopped (lane bench at ss_100c, commit 31ecedb, schematic: "step table needs 40 ps before the rise and 50 ps after each edge before the next or the end (found 91 and 46 ps)"). Before the pre-drivers were resized, at commit 3117ba6, the same table failed its own check instead, with the pad 2.3 % of the swing away from its start level at the end of the run.

The table first ran to 380 ps with both edges at their times. In the CI run of commit 9410c78 the chain of the lane with every wire load doubled at ss_100c then stopped in the same table with the pad at 0.247 V of its 0.48 V top 5 ps before the fall, still rising: there the pad crosses half swing more than 110 ps after its decode line. The table now holds each level 260 ps (edges at 30 and 290 ps) and runs to 520 ps.
