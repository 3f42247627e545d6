magic
tech sky130A
magscale 1 2
timestamp 1798246962
<< checkpaint >>
rect -1640 -1640 6112 7112
<< metal2 >>
rect -180 5652 4652 5852
rect 878 3932 938 4672
rect 878 3876 882 3932
rect 878 2764 938 3876
rect 878 2708 882 2764
rect 878 -180 938 2708
rect 1598 800 1658 5652
rect 1846 -180 1906 4672
rect 2566 2764 2626 5652
rect 2622 2708 2626 2764
rect 2566 800 2626 2708
rect 2814 2764 2874 4672
rect 2814 2708 2818 2764
rect 2814 1596 2874 2708
rect 2814 1540 2818 1596
rect 2814 -180 2874 1540
rect 3534 800 3594 5652
rect -180 -380 4652 -180
<< via2 >>
rect 882 3876 938 3932
rect 882 2708 938 2764
rect 2566 2708 2622 2764
rect 2818 2708 2874 2764
rect 2818 1540 2874 1596
<< metal3 >>
rect -40 5122 4512 5512
rect -40 5104 4572 5122
rect -40 5040 630 5104
rect 694 5040 1598 5104
rect 1662 5040 2566 5104
rect 2630 5040 3534 5104
rect 3598 5040 4502 5104
rect 4566 5040 4572 5104
rect -40 5022 4572 5040
rect -40 4632 4512 5022
rect -40 3954 640 4632
rect 1896 4344 2576 4632
rect 2864 4344 3544 4632
rect 3832 4344 4512 4632
rect 928 3954 1608 4344
rect -40 3936 700 3954
rect -40 3872 630 3936
rect 694 3872 700 3936
rect -40 3854 700 3872
rect 868 3932 1608 3954
rect 868 3876 882 3932
rect 938 3876 1608 3932
rect 868 3854 1608 3876
rect -40 2786 640 3854
rect 928 3464 1608 3854
rect 1896 3954 4512 4344
rect 1896 3936 4572 3954
rect 1896 3872 2566 3936
rect 2630 3872 3534 3936
rect 3598 3872 4502 3936
rect 4566 3872 4572 3936
rect 1896 3854 4572 3872
rect 1896 3464 4512 3854
rect 928 2786 1608 3176
rect -40 2768 700 2786
rect -40 2704 630 2768
rect 694 2704 700 2768
rect -40 2686 700 2704
rect 868 2764 1608 2786
rect 868 2708 882 2764
rect 938 2708 1608 2764
rect 868 2686 1608 2708
rect -40 2008 640 2686
rect 928 2296 1608 2686
rect 1896 2786 2576 3176
rect 2864 2786 3544 3176
rect 1896 2764 2636 2786
rect 1896 2708 2566 2764
rect 2622 2708 2636 2764
rect 1896 2686 2636 2708
rect 2804 2764 3544 2786
rect 2804 2708 2818 2764
rect 2874 2708 3544 2764
rect 2804 2686 3544 2708
rect 1896 2296 2576 2686
rect 2864 2296 3544 2686
rect 3832 2786 4512 3464
rect 3832 2768 4572 2786
rect 3832 2704 4502 2768
rect 4566 2704 4572 2768
rect 3832 2686 4572 2704
rect -40 1618 2576 2008
rect 2864 1618 3544 2008
rect -40 1600 2636 1618
rect -40 1536 630 1600
rect 694 1536 1598 1600
rect 1662 1536 2566 1600
rect 2630 1536 2636 1600
rect -40 1518 2636 1536
rect 2804 1596 3544 1618
rect 2804 1540 2818 1596
rect 2874 1540 3544 1596
rect 2804 1518 3544 1540
rect -40 1128 2576 1518
rect 2864 1128 3544 1518
rect 3832 1618 4512 2686
rect 3832 1600 4572 1618
rect 3832 1536 4502 1600
rect 4566 1536 4572 1600
rect 3832 1518 4572 1536
rect -40 840 640 1128
rect 928 840 1608 1128
rect 1896 840 2576 1128
rect 3832 840 4512 1518
rect -40 450 4512 840
rect -40 432 4572 450
rect -40 368 630 432
rect 694 368 1598 432
rect 1662 368 2566 432
rect 2630 368 3534 432
rect 3598 368 4502 432
rect 4566 368 4572 432
rect -40 350 4572 368
rect -40 -40 4512 350
<< via3 >>
rect 630 5040 694 5104
rect 1598 5040 1662 5104
rect 2566 5040 2630 5104
rect 3534 5040 3598 5104
rect 4502 5040 4566 5104
rect 630 3872 694 3936
rect 2566 3872 2630 3936
rect 3534 3872 3598 3936
rect 4502 3872 4566 3936
rect 630 2704 694 2768
rect 4502 2704 4566 2768
rect 630 1536 694 1600
rect 1598 1536 1662 1600
rect 2566 1536 2630 1600
rect 4502 1536 4566 1600
rect 630 368 694 432
rect 1598 368 1662 432
rect 2566 368 2630 432
rect 3534 368 3598 432
rect 4502 368 4566 432
<< mimcap >>
rect 0 5432 600 5472
rect 0 4712 40 5432
rect 560 4712 600 5432
rect 0 4672 600 4712
rect 968 5432 1568 5472
rect 968 4712 1008 5432
rect 1528 4712 1568 5432
rect 968 4672 1568 4712
rect 1936 5432 2536 5472
rect 1936 4712 1976 5432
rect 2496 4712 2536 5432
rect 1936 4672 2536 4712
rect 2904 5432 3504 5472
rect 2904 4712 2944 5432
rect 3464 4712 3504 5432
rect 2904 4672 3504 4712
rect 3872 5432 4472 5472
rect 3872 4712 3912 5432
rect 4432 4712 4472 5432
rect 3872 4672 4472 4712
rect 0 4264 600 4304
rect 0 3544 40 4264
rect 560 3544 600 4264
rect 0 3504 600 3544
rect 968 4264 1568 4304
rect 968 3544 1008 4264
rect 1528 3544 1568 4264
rect 968 3504 1568 3544
rect 1936 4264 2536 4304
rect 1936 3544 1976 4264
rect 2496 3544 2536 4264
rect 1936 3504 2536 3544
rect 2904 4264 3504 4304
rect 2904 3544 2944 4264
rect 3464 3544 3504 4264
rect 2904 3504 3504 3544
rect 3872 4264 4472 4304
rect 3872 3544 3912 4264
rect 4432 3544 4472 4264
rect 3872 3504 4472 3544
rect 0 3096 600 3136
rect 0 2376 40 3096
rect 560 2376 600 3096
rect 0 2336 600 2376
rect 968 3096 1568 3136
rect 968 2376 1008 3096
rect 1528 2376 1568 3096
rect 968 2336 1568 2376
rect 1936 3096 2536 3136
rect 1936 2376 1976 3096
rect 2496 2376 2536 3096
rect 1936 2336 2536 2376
rect 2904 3096 3504 3136
rect 2904 2376 2944 3096
rect 3464 2376 3504 3096
rect 2904 2336 3504 2376
rect 3872 3096 4472 3136
rect 3872 2376 3912 3096
rect 4432 2376 4472 3096
rect 3872 2336 4472 2376
rect 0 1928 600 1968
rect 0 1208 40 1928
rect 560 1208 600 1928
rect 0 1168 600 1208
rect 968 1928 1568 1968
rect 968 1208 1008 1928
rect 1528 1208 1568 1928
rect 968 1168 1568 1208
rect 1936 1928 2536 1968
rect 1936 1208 1976 1928
rect 2496 1208 2536 1928
rect 1936 1168 2536 1208
rect 2904 1928 3504 1968
rect 2904 1208 2944 1928
rect 3464 1208 3504 1928
rect 2904 1168 3504 1208
rect 3872 1928 4472 1968
rect 3872 1208 3912 1928
rect 4432 1208 4472 1928
rect 3872 1168 4472 1208
rect 0 760 600 800
rect 0 40 40 760
rect 560 40 600 760
rect 0 0 600 40
rect 968 760 1568 800
rect 968 40 1008 760
rect 1528 40 1568 760
rect 968 0 1568 40
rect 1936 760 2536 800
rect 1936 40 1976 760
rect 2496 40 2536 760
rect 1936 0 2536 40
rect 2904 760 3504 800
rect 2904 40 2944 760
rect 3464 40 3504 760
rect 2904 0 3504 40
rect 3872 760 4472 800
rect 3872 40 3912 760
rect 4432 40 4472 760
rect 3872 0 4472 40
<< mimcapcontact >>
rect 40 4712 560 5432
rect 1008 4712 1528 5432
rect 1976 4712 2496 5432
rect 2944 4712 3464 5432
rect 3912 4712 4432 5432
rect 40 3544 560 4264
rect 1008 3544 1528 4264
rect 1976 3544 2496 4264
rect 2944 3544 3464 4264
rect 3912 3544 4432 4264
rect 40 2376 560 3096
rect 1008 2376 1528 3096
rect 1976 2376 2496 3096
rect 2944 2376 3464 3096
rect 3912 2376 4432 3096
rect 40 1208 560 1928
rect 1008 1208 1528 1928
rect 1976 1208 2496 1928
rect 2944 1208 3464 1928
rect 3912 1208 4432 1928
rect 40 40 560 760
rect 1008 40 1528 760
rect 1976 40 2496 760
rect 2944 40 3464 760
rect 3912 40 4432 760
<< metal4 >>
rect -380 4405 -180 5852
rect 39 5432 561 5433
rect 39 4712 40 5432
rect 560 5105 561 5432
rect 1007 5432 1529 5433
rect 560 5104 695 5105
rect 560 5040 630 5104
rect 694 5040 695 5104
rect 560 5039 695 5040
rect 560 4712 561 5039
rect 39 4711 561 4712
rect 1007 4712 1008 5432
rect 1528 5105 1529 5432
rect 1975 5432 2497 5433
rect 1528 5104 1663 5105
rect 1528 5040 1598 5104
rect 1662 5040 1663 5104
rect 1528 5039 1663 5040
rect 1528 4712 1529 5039
rect 1007 4711 1529 4712
rect 1975 4712 1976 5432
rect 2496 5105 2497 5432
rect 2943 5432 3465 5433
rect 2496 5104 2631 5105
rect 2496 5040 2566 5104
rect 2630 5040 2631 5104
rect 2496 5039 2631 5040
rect 2496 4712 2497 5039
rect 1975 4711 2497 4712
rect 2943 4712 2944 5432
rect 3464 5105 3465 5432
rect 3911 5432 4433 5433
rect 3464 5104 3599 5105
rect 3464 5040 3534 5104
rect 3598 5040 3599 5104
rect 3464 5039 3599 5040
rect 3464 4712 3465 5039
rect 2943 4711 3465 4712
rect 3911 4712 3912 5432
rect 4432 5105 4433 5432
rect 4432 5104 4567 5105
rect 4432 5040 4502 5104
rect 4566 5040 4567 5104
rect 4432 5039 4567 5040
rect 4432 4712 4433 5039
rect 3911 4711 4433 4712
rect -380 4345 3872 4405
rect -380 3237 -180 4345
rect 1168 4265 1368 4345
rect 39 4264 561 4265
rect 39 3544 40 4264
rect 560 3937 561 4264
rect 1007 4264 1529 4265
rect 560 3936 695 3937
rect 560 3872 630 3936
rect 694 3872 695 3936
rect 560 3871 695 3872
rect 560 3544 561 3871
rect 39 3543 561 3544
rect 1007 3544 1008 4264
rect 1528 3544 1529 4264
rect 1007 3543 1529 3544
rect 1975 4264 2497 4265
rect 1975 3544 1976 4264
rect 2496 3937 2497 4264
rect 2943 4264 3465 4265
rect 2496 3936 2631 3937
rect 2496 3872 2566 3936
rect 2630 3872 2631 3936
rect 2496 3871 2631 3872
rect 2496 3544 2497 3871
rect 1975 3543 2497 3544
rect 2943 3544 2944 4264
rect 3464 3937 3465 4264
rect 3911 4264 4433 4265
rect 3464 3936 3599 3937
rect 3464 3872 3534 3936
rect 3598 3872 3599 3936
rect 3464 3871 3599 3872
rect 3464 3544 3465 3871
rect 2943 3543 3465 3544
rect 3911 3544 3912 4264
rect 4432 3937 4433 4264
rect 4432 3936 4567 3937
rect 4432 3872 4502 3936
rect 4566 3872 4567 3936
rect 4432 3871 4567 3872
rect 4432 3544 4433 3871
rect 3911 3543 4433 3544
rect 4652 3463 4852 5852
rect 600 3403 4852 3463
rect -380 3177 3872 3237
rect -380 2069 -180 3177
rect 1168 3097 1368 3177
rect 3104 3097 3304 3177
rect 39 3096 561 3097
rect 39 2376 40 3096
rect 560 2769 561 3096
rect 1007 3096 1529 3097
rect 560 2768 695 2769
rect 560 2704 630 2768
rect 694 2704 695 2768
rect 560 2703 695 2704
rect 560 2376 561 2703
rect 39 2375 561 2376
rect 1007 2376 1008 3096
rect 1528 2376 1529 3096
rect 1007 2375 1529 2376
rect 1975 3096 2497 3097
rect 1975 2376 1976 3096
rect 2496 2376 2497 3096
rect 1975 2375 2497 2376
rect 2943 3096 3465 3097
rect 2943 2376 2944 3096
rect 3464 2376 3465 3096
rect 2943 2375 3465 2376
rect 3911 3096 4433 3097
rect 3911 2376 3912 3096
rect 4432 2769 4433 3096
rect 4432 2768 4567 2769
rect 4432 2704 4502 2768
rect 4566 2704 4567 2768
rect 4432 2703 4567 2704
rect 4432 2376 4433 2703
rect 3911 2375 4433 2376
rect 2136 2295 2336 2375
rect 4652 2295 4852 3403
rect 600 2235 4852 2295
rect -380 2009 3872 2069
rect -380 -380 -180 2009
rect 3104 1929 3304 2009
rect 39 1928 561 1929
rect 39 1208 40 1928
rect 560 1601 561 1928
rect 1007 1928 1529 1929
rect 560 1600 695 1601
rect 560 1536 630 1600
rect 694 1536 695 1600
rect 560 1535 695 1536
rect 560 1208 561 1535
rect 39 1207 561 1208
rect 1007 1208 1008 1928
rect 1528 1601 1529 1928
rect 1975 1928 2497 1929
rect 1528 1600 1663 1601
rect 1528 1536 1598 1600
rect 1662 1536 1663 1600
rect 1528 1535 1663 1536
rect 1528 1208 1529 1535
rect 1007 1207 1529 1208
rect 1975 1208 1976 1928
rect 2496 1601 2497 1928
rect 2943 1928 3465 1929
rect 2496 1600 2631 1601
rect 2496 1536 2566 1600
rect 2630 1536 2631 1600
rect 2496 1535 2631 1536
rect 2496 1208 2497 1535
rect 1975 1207 2497 1208
rect 2943 1208 2944 1928
rect 3464 1208 3465 1928
rect 2943 1207 3465 1208
rect 3911 1928 4433 1929
rect 3911 1208 3912 1928
rect 4432 1601 4433 1928
rect 4432 1600 4567 1601
rect 4432 1536 4502 1600
rect 4566 1536 4567 1600
rect 4432 1535 4567 1536
rect 4432 1208 4433 1535
rect 3911 1207 4433 1208
rect 4652 1127 4852 2235
rect 600 1067 4852 1127
rect 39 760 561 761
rect 39 40 40 760
rect 560 433 561 760
rect 1007 760 1529 761
rect 560 432 695 433
rect 560 368 630 432
rect 694 368 695 432
rect 560 367 695 368
rect 560 40 561 367
rect 39 39 561 40
rect 1007 40 1008 760
rect 1528 433 1529 760
rect 1975 760 2497 761
rect 1528 432 1663 433
rect 1528 368 1598 432
rect 1662 368 1663 432
rect 1528 367 1663 368
rect 1528 40 1529 367
rect 1007 39 1529 40
rect 1975 40 1976 760
rect 2496 433 2497 760
rect 2943 760 3465 761
rect 2496 432 2631 433
rect 2496 368 2566 432
rect 2630 368 2631 432
rect 2496 367 2631 368
rect 2496 40 2497 367
rect 1975 39 2497 40
rect 2943 40 2944 760
rect 3464 433 3465 760
rect 3911 760 4433 761
rect 3464 432 3599 433
rect 3464 368 3534 432
rect 3598 368 3599 432
rect 3464 367 3599 368
rect 3464 40 3465 367
rect 2943 39 3465 40
rect 3911 40 3912 760
rect 4432 433 4433 760
rect 4432 432 4567 433
rect 4432 368 4502 432
rect 4566 368 4567 432
rect 4432 367 4567 368
rect 4432 40 4433 367
rect 3911 39 4433 40
rect 4652 -380 4852 1067
<< labels >>
rlabel metal4 -380 -380 -180 5852 0 c1top
port 1 nsew
rlabel metal2 -180 -380 4652 -180 0 c1bot
port 2 nsew
rlabel metal4 4652 -380 4852 5852 0 c2top
port 3 nsew
rlabel metal2 -180 5652 4652 5852 0 c2bot
port 4 nsew
rlabel metal3 -40 -40 640 840 0 dummy
port 5 nsew
<< end >>
