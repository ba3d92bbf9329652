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
