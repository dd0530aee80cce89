magic
tech ihp-sg13g2
timestamp 1797714117
<< checkpaint >>
rect -11000 -11000 11000 11000
<< metal5 >>
rect 0 601 1120 1120
rect 0 591 1240 601
rect 0 529 1149 591
rect 1211 529 1240 591
rect 0 519 1240 529
rect 0 0 1120 519
<< via5 >>
rect 1149 529 1211 591
<< mimcap >>
rect 60 1040 1060 1060
rect 60 80 80 1040
rect 1040 80 1060 1040
rect 60 60 1060 80
<< mimcapcontact >>
rect 80 80 1040 1040
<< metal6 >>
rect 55 1040 1065 1065
rect 55 80 80 1040
rect 1040 642 1065 1040
rect 1040 591 1245 642
rect 1040 529 1149 591
rect 1211 529 1245 591
rect 1040 478 1245 529
rect 1040 80 1065 478
rect 55 55 1065 80
<< end >>
