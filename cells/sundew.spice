.subckt sundew inp inn outp outn vcm ibias vref cal_en rep_rst cmp_clk cmp_q f4 f3 f2 f1 f0 r4 r3 r2 r1 r0
+ vdd vss

* logic output stage
xdrv f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rep_rst cmp_clk cal_en d4 d3 d2 d1 d0 n4 n3 n2 n1 n0
+ rd4 rd3 rd2 rd1 rd0 rst clk en vdd vss drivers

* bias and references
xbias ibias en ib_f1 ib_f2 ib_rep ib_cmp ib_hold vdd vss bias
xref vref en vcm rinp rinn thp thn vss refdiv
xhold vcm hold ib_hold hold vdd vss holdbuf

* signal path
xfilt inp inn outp outn vcm hold ib_f1 ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vdd vss filter

* tuning loop
xrep rinp rinn thp thn rep_outp rep_outn vcm ib_rep rst rd4 rd3 rd2 rd1 rd0 vdd vss replica
xcmp rep_outp rep_outn clk ib_cmp cmp_q vdd vss comparator
cwire_q cmp_q vss 10f $ estimate
cwire_vcm vcm vss 60f $ estimate

.ends sundew
