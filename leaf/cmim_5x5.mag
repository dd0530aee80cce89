magic
tech ihp-sg13g2
timestamp 1797711989
<< checkpaint >>
rect -11000 -11000 11000 11000
<< metal5 >>
rect 0 0 620 620
<< mimcap >>
rect 60 540 560 560
rect 60 80 80 540
rect 540 80 560 540
rect 60 60 560 80
<< mimcapcontact >>
rect 80 80 540 540
<< labels >>
rlabel mimcapcontact 310 310 310 310 0 top
port 1 nsew
rlabel metal5 30 310 30 310 0 bot
port 2 nsew
<< end >>
