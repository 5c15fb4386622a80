# Lock tests of single trim codes at ff on the bypassed divider core (commit 37f5e4e), each code held
# with the injection switched at the frequency named.
#
# "recorded" holds the counts of the loop bench's ff deck (doc/failures.rst, "Loop at ff stopped in
# the trim") and of the phases bench's trim at ff for codes 18, 20 and 24 ("Modulated patterns above
# the window"). "sweep" holds the codes of the same deck at 4 ps, run one by one on commit 4924820
# with trim.simulate, its runs 1.25 times the lock test's length. At 6.05 GHz the sweep stopped at
# code 20, so codes 21 to 31 are not recorded there. A count is the input edges over the
# 64 counted output cycles less 256, so a positive count falls behind. A pattern repeats unequal
# output periods whose mean is close to four input periods, and "wander" is trim.edge_wander in input
# periods for the codes whose run held all 85 counted edges.

[ghz_6_4]
frequency_ghz = 6.4
# coarse codes of the ff parked runs: 11 on commit 4924820 (code 11 at 2.707 GHz, code 10 at
# 2.538 GHz), code 12 parked at 2.87 GHz in a fresh-clone CI run, and 13 and 16 as neighbours
coarse = [11, 12, 13, 16]
window = [4, 11]
locked = [4, 5, 6, 7, 8, 9, 10, 11]
behind = [0, 1, 2, 3, 12, 13, 14, 15]
pattern = [16]
ahead = [17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31]
periods_ps = { 16 = [594, 505, 774] }

[ghz_6_4.recorded]
3 = 11
12 = 92
15 = 21
16 = 1
17 = -20
18 = -42
20 = -86
24 = -85

[ghz_6_4.sweep]
0 = 16
1 = 12
2 = 23
3 = 89
4 = 0
5 = 0
6 = 0
7 = 0
8 = 0
9 = 0
10 = 0
11 = 0
12 = 126
13 = 76
14 = 71
15 = 20
16 = 1
17 = -20
18 = -42
19 = -63
20 = -86
21 = -86
22 = -86
23 = -85
24 = -85
25 = -85
26 = -91
27 = -96
28 = -101
29 = -104
30 = -109
31 = -115

[ghz_6_4.wander]
4 = 0.008
11 = 0.011
16 = 0.576

[ghz_6_05]
frequency_ghz = 6.05
# code 10 parks at 2.538 GHz against the 2.496 GHz target, its neighbours as well
coarse = [9, 10, 11, 12]
window = [4, 9]
locked = [4, 5, 6, 7, 8, 9]
behind = [0, 1, 2, 3, 10, 11, 12, 13, 14]
ahead = [15, 16, 17, 18, 19, 20]

[ghz_6_05.recorded]
12 = 72
14 = 20

[ghz_6_05.sweep]
0 = 33
1 = 13
2 = 14
3 = 33
4 = 0
5 = 0
6 = 0
7 = 0
8 = 0
9 = 0
10 = 144
11 = 127
12 = 98
13 = 67
14 = 16
15 = -3
16 = -18
17 = -52
18 = -86
19 = -86
20 = -86
