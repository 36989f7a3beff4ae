magic
tech sky130A
magscale 1 2
timestamp 1766016000
<< nwell >>
rect -40 260 262 440
<< nmos >>
rect 60 0 90 84
rect 400 0 430 100
rect 600 60 684 90
<< pmos >>
rect 52 300 82 400
rect 136 300 166 400
<< ndiff >>
rect 0 0 60 84
rect 90 0 190 84
rect 300 0 400 50
rect 350 50 400 100
rect 430 0 490 100
rect 600 0 684 60
rect 600 90 684 170
<< pdiff >>
rect 0 300 52 400
rect 82 300 136 400
rect 166 300 222 400
<< poly >>
rect 60 -26 90 0
rect 60 84 90 110
rect 400 -26 430 0
rect 400 100 430 126
rect 574 60 600 90
rect 684 60 710 90
rect 52 274 82 300
rect 52 400 82 426
rect 136 274 166 300
rect 136 400 166 426
<< end >>
