.subckt sundew inp inn outp outn vcm ibias vref cal_en rep_rst cmp_clk cmp_q f4 f3 f2 f1 f0 r4 r3 r2
+ r1 r0 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7
+ t6 t5 t4 t3 t2 t1 t0 vdd vss

* logic output stage
xdrv vdd vss f4 f3 f2 f1 f0 r4 r3 r2 r1 r0 rep_rst cmp_clk cal_en t30 t29 t28 t27 t26 t25 t24 t23
+ t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d4 d3 d2 d1 d0
+ n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15
+ dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25
+ nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4
+ nt3 nt2 nt1 nt0 rd4 rd3 rd2 rd1 rd0 rst clk en drivers

* bias and references
xbias ibias en ib_f1 ib_f2 ib_rep ib_cmp ib_hold vdd vss bias
xref vref en vcm rinp rinn thp thn vss refdiv
xhold vcm hold ib_hold hold vdd vss holdbuf

* signal path
xfilt inp inn outp outn vcm hold ib_f1 ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26
+ dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6
+ dt5 dt4 dt3 dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16
+ nt15 nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 vdd vss filter

* tuning loop
xrep rinp rinn thp thn rep_outp rep_outn vcm ib_rep rst rd4 rd3 rd2 rd1 rd0 vdd vss replica
xcmp rep_outp rep_outn clk ib_cmp cmp_q vdd vss comparator
cwire_q cmp_q vss 10f $ estimate
cwire_vcm vcm vss 60f $ estimate

.ends sundew
