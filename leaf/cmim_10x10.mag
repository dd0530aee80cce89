magic
tech ihp-sg13g2
timestamp 1797714117
<< checkpaint >>
rect -11000 -11000 11000 11000
<< metal5 >>
rect 0 0 1120 1120
<< mimcap >>
rect 60 1040 1060 1060
rect 60 80 80 1040
rect 1040 80 1060 1040
rect 60 60 1060 80
<< mimcapcontact >>
rect 80 80 1040 1040
<< labels >>
rlabel mimcapcontact 560 560 560 560 0 top
port 1 nsew
rlabel metal5 30 560 30 560 0 bot
port 2 nsew
<< end >>
