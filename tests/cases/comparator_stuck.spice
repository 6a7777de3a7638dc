* A comparator whose outputs never move, for the design runner's tests: q sits at vss and qb at vdd.
.subckt comparator inp inn clk en q qb vdd vss
rq q vss 1k
rqb qb vdd 1k
rin inp inn 1meg
.ends comparator
