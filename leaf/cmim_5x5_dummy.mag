magic
tech ihp-sg13g2
timestamp 1797714117
<< checkpaint >>
rect -11000 -11000 11000 11000
<< metal5 >>
rect 0 351 620 620
rect 0 341 740 351
rect 0 279 649 341
rect 711 279 740 341
rect 0 269 740 279
rect 0 0 620 269
<< via5 >>
rect 649 279 711 341
<< mimcap >>
rect 60 540 560 560
rect 60 80 80 540
rect 540 80 560 540
rect 60 60 560 80
<< mimcapcontact >>
rect 80 80 540 540
<< metal6 >>
rect 55 540 565 565
rect 55 80 80 540
rect 540 392 565 540
rect 540 341 745 392
rect 540 279 649 341
rect 711 279 745 341
rect 540 228 745 279
rect 540 80 565 228
rect 55 55 565 80
<< end >>
