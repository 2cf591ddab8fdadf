# Pre-driver edge at the outer pull-up gates

The first pre-driver drove its inverted output (yb) through one 14/10-fin stage into a 200/140-fin output stage. The outer pull-up gate net (pu_b: 40 units of 44-fin PMOS switches plus three tap selects) then had 20-80% edges of 13.6 ps rising and 15.5 ps falling at tt, against 8.6 ps on the pull-down net. We raised the yb path to 24/17 and 280/200 fins and the y output stage to 240/170 fins, which brought pu_b to 10.4 ps and 11.7 ps at tt (pd 8.4 ps and 7.6 ps). That still misses 10 ps, and the slow corner is worse. The input stage is held at 3/2 fins by the decode's load limit, so the next step is one more taper stage on both paths, or fewer fins in the pull-up switch.
