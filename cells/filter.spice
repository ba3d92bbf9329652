.subckt filter inp inn outp outn vcm hold ib_f1 ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28
+ dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18
+ nt17 nt16 nt15 nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 vdd vss
* each biquad inverts, so the filter as a whole does not
x1 inp inn midp midn vcm hold ib_f1 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25 dt24
+ dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3
+ dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15 nt14
+ nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 vdd vss biquad1
x2 midp midn outp outn vcm hold ib_f2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 dt30 dt29 dt28 dt27 dt26 dt25
+ dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4
+ dt3 dt2 dt1 dt0 nt30 nt29 nt28 nt27 nt26 nt25 nt24 nt23 nt22 nt21 nt20 nt19 nt18 nt17 nt16 nt15
+ nt14 nt13 nt12 nt11 nt10 nt9 nt8 nt7 nt6 nt5 nt4 nt3 nt2 nt1 nt0 vdd vss biquad2
.ends filter
