* code bits and their complements from gates of the kit's buffers, here through 1 kOhm
vb4 b4 0 {vdd*floor(code/16)}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k
eb4 nb4 0 vdd b4 1
eb3 nb3 0 vdd b3 1
eb2 nb2 0 vdd b2 1
eb1 nb1 0 vdd b1 1
eb0 nb0 0 vdd b0 1
rn4 nb4 n4 1k
rn3 nb3 n3 1k
rn2 nb2 n2 1k
rn1 nb1 n1 1k
rn0 nb0 n0 1k

* thermometer lines of the c1 banks: as many switch lines high as the code, their hold lines low
vdt0 tdt0 0 {vdd*(code>0)}
vdt1 tdt1 0 {vdd*(code>1)}
vdt2 tdt2 0 {vdd*(code>2)}
vdt3 tdt3 0 {vdd*(code>3)}
vdt4 tdt4 0 {vdd*(code>4)}
vdt5 tdt5 0 {vdd*(code>5)}
vdt6 tdt6 0 {vdd*(code>6)}
vdt7 tdt7 0 {vdd*(code>7)}
vdt8 tdt8 0 {vdd*(code>8)}
vdt9 tdt9 0 {vdd*(code>9)}
vdt10 tdt10 0 {vdd*(code>10)}
vdt11 tdt11 0 {vdd*(code>11)}
vdt12 tdt12 0 {vdd*(code>12)}
vdt13 tdt13 0 {vdd*(code>13)}
vdt14 tdt14 0 {vdd*(code>14)}
vdt15 tdt15 0 {vdd*(code>15)}
vdt16 tdt16 0 {vdd*(code>16)}
vdt17 tdt17 0 {vdd*(code>17)}
vdt18 tdt18 0 {vdd*(code>18)}
vdt19 tdt19 0 {vdd*(code>19)}
vdt20 tdt20 0 {vdd*(code>20)}
vdt21 tdt21 0 {vdd*(code>21)}
vdt22 tdt22 0 {vdd*(code>22)}
vdt23 tdt23 0 {vdd*(code>23)}
vdt24 tdt24 0 {vdd*(code>24)}
vdt25 tdt25 0 {vdd*(code>25)}
vdt26 tdt26 0 {vdd*(code>26)}
vdt27 tdt27 0 {vdd*(code>27)}
vdt28 tdt28 0 {vdd*(code>28)}
vdt29 tdt29 0 {vdd*(code>29)}
vdt30 tdt30 0 {vdd*(code>30)}
vnt0 tnt0 0 {vdd*(1-(code>0))}
vnt1 tnt1 0 {vdd*(1-(code>1))}
vnt2 tnt2 0 {vdd*(1-(code>2))}
vnt3 tnt3 0 {vdd*(1-(code>3))}
vnt4 tnt4 0 {vdd*(1-(code>4))}
vnt5 tnt5 0 {vdd*(1-(code>5))}
vnt6 tnt6 0 {vdd*(1-(code>6))}
vnt7 tnt7 0 {vdd*(1-(code>7))}
vnt8 tnt8 0 {vdd*(1-(code>8))}
vnt9 tnt9 0 {vdd*(1-(code>9))}
vnt10 tnt10 0 {vdd*(1-(code>10))}
vnt11 tnt11 0 {vdd*(1-(code>11))}
vnt12 tnt12 0 {vdd*(1-(code>12))}
vnt13 tnt13 0 {vdd*(1-(code>13))}
vnt14 tnt14 0 {vdd*(1-(code>14))}
vnt15 tnt15 0 {vdd*(1-(code>15))}
vnt16 tnt16 0 {vdd*(1-(code>16))}
vnt17 tnt17 0 {vdd*(1-(code>17))}
vnt18 tnt18 0 {vdd*(1-(code>18))}
vnt19 tnt19 0 {vdd*(1-(code>19))}
vnt20 tnt20 0 {vdd*(1-(code>20))}
vnt21 tnt21 0 {vdd*(1-(code>21))}
vnt22 tnt22 0 {vdd*(1-(code>22))}
vnt23 tnt23 0 {vdd*(1-(code>23))}
vnt24 tnt24 0 {vdd*(1-(code>24))}
vnt25 tnt25 0 {vdd*(1-(code>25))}
vnt26 tnt26 0 {vdd*(1-(code>26))}
vnt27 tnt27 0 {vdd*(1-(code>27))}
vnt28 tnt28 0 {vdd*(1-(code>28))}
vnt29 tnt29 0 {vdd*(1-(code>29))}
vnt30 tnt30 0 {vdd*(1-(code>30))}
rdt0 tdt0 dt0 1k
rdt1 tdt1 dt1 1k
rdt2 tdt2 dt2 1k
rdt3 tdt3 dt3 1k
rdt4 tdt4 dt4 1k
rdt5 tdt5 dt5 1k
rdt6 tdt6 dt6 1k
rdt7 tdt7 dt7 1k
rdt8 tdt8 dt8 1k
rdt9 tdt9 dt9 1k
rdt10 tdt10 dt10 1k
rdt11 tdt11 dt11 1k
rdt12 tdt12 dt12 1k
rdt13 tdt13 dt13 1k
rdt14 tdt14 dt14 1k
rdt15 tdt15 dt15 1k
rdt16 tdt16 dt16 1k
rdt17 tdt17 dt17 1k
rdt18 tdt18 dt18 1k
rdt19 tdt19 dt19 1k
rdt20 tdt20 dt20 1k
rdt21 tdt21 dt21 1k
rdt22 tdt22 dt22 1k
rdt23 tdt23 dt23 1k
rdt24 tdt24 dt24 1k
rdt25 tdt25 dt25 1k
rdt26 tdt26 dt26 1k
rdt27 tdt27 dt27 1k
rdt28 tdt28 dt28 1k
rdt29 tdt29 dt29 1k
rdt30 tdt30 dt30 1k
rnt0 tnt0 nt0 1k
rnt1 tnt1 nt1 1k
rnt2 tnt2 nt2 1k
rnt3 tnt3 nt3 1k
rnt4 tnt4 nt4 1k
rnt5 tnt5 nt5 1k
rnt6 tnt6 nt6 1k
rnt7 tnt7 nt7 1k
rnt8 tnt8 nt8 1k
rnt9 tnt9 nt9 1k
rnt10 tnt10 nt10 1k
rnt11 tnt11 nt11 1k
rnt12 tnt12 nt12 1k
rnt13 tnt13 nt13 1k
rnt14 tnt14 nt14 1k
rnt15 tnt15 nt15 1k
rnt16 tnt16 nt16 1k
rnt17 tnt17 nt17 1k
rnt18 tnt18 nt18 1k
rnt19 tnt19 nt19 1k
rnt20 tnt20 nt20 1k
rnt21 tnt21 nt21 1k
rnt22 tnt22 nt22 1k
rnt23 tnt23 nt23 1k
rnt24 tnt24 nt24 1k
rnt25 tnt25 nt25 1k
rnt26 tnt26 nt26 1k
rnt27 tnt27 nt27 1k
rnt28 tnt28 nt28 1k
rnt29 tnt29 nt29 1k
rnt30 tnt30 nt30 1k
