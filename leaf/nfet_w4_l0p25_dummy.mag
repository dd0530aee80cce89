magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797717507
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nmos >>
rect -25 0 25 800
<< ndiff >>
rect -93 786 -25 800
rect -93 14 -79 786
rect -47 14 -25 786
rect -93 0 -25 14
rect 25 786 93 800
rect 25 14 47 786
rect 79 14 93 786
rect 25 0 93 14
<< ndiffc >>
rect -79 14 -47 786
rect 47 14 79 786
<< poly >>
rect -30 882 30 896
rect -30 850 -16 882
rect 16 850 30 882
rect -30 836 30 850
rect -25 800 25 836
rect -25 -36 25 0
<< polycont >>
rect -16 850 16 882
<< metal1 >>
rect -26 882 26 912
rect -26 850 -16 882
rect 16 850 26 882
rect -26 840 26 850
rect -89 786 -37 796
rect -89 14 -79 786
rect -47 14 -37 786
rect -89 4 -37 14
rect 37 786 89 796
rect 37 14 47 786
rect 79 14 89 786
rect 37 4 89 14
<< end >>
