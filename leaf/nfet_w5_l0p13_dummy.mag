magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797717507
<< checkpaint >>
rect -22000 -22000 22000 22000
<< nmos >>
rect -13 0 13 1000
<< ndiff >>
rect -81 986 -13 1000
rect -81 14 -67 986
rect -35 14 -13 986
rect -81 0 -13 14
rect 13 986 81 1000
rect 13 14 35 986
rect 67 14 81 986
rect 13 0 81 14
<< ndiffc >>
rect -67 14 -35 986
rect 35 14 67 986
<< poly >>
rect -30 1082 30 1096
rect -30 1050 -16 1082
rect 16 1050 30 1082
rect -30 1036 30 1050
rect -13 1000 13 1036
rect -13 -36 13 0
<< polycont >>
rect -16 1050 16 1082
<< metal1 >>
rect -26 1082 26 1112
rect -26 1050 -16 1082
rect 16 1050 26 1082
rect -26 1040 26 1050
rect -77 986 -25 996
rect -77 14 -67 986
rect -35 14 -25 986
rect -77 4 -25 14
rect 25 986 77 996
rect 25 14 35 986
rect 67 14 77 986
rect 25 4 77 14
<< end >>
