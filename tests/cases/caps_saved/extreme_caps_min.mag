magic
tech sky130A
magscale 1 2
timestamp 1798246966
<< checkpaint >>
rect -1640 -1640 5112 3576
<< metal2 >>
rect -180 2116 3652 2316
rect 678 996 738 1536
rect 678 940 682 996
rect 678 -180 738 940
rect 1198 400 1258 2116
rect 1446 -180 1506 1536
rect 1966 996 2026 2116
rect 2022 940 2026 996
rect 1966 400 2026 940
rect 2214 996 2274 1536
rect 2214 940 2218 996
rect 2214 -180 2274 940
rect 2734 400 2794 2116
rect -180 -380 3652 -180
<< via2 >>
rect 682 940 738 996
rect 1966 940 2022 996
rect 2218 940 2274 996
<< metal3 >>
rect -40 1786 3512 1976
rect -40 1768 3572 1786
rect -40 1704 430 1768
rect 494 1704 1198 1768
rect 1262 1704 1966 1768
rect 2030 1704 2734 1768
rect 2798 1704 3502 1768
rect 3566 1704 3572 1768
rect -40 1686 3572 1704
rect -40 1496 3512 1686
rect -40 1018 440 1496
rect 728 1018 1208 1208
rect -40 1000 500 1018
rect -40 936 430 1000
rect 494 936 500 1000
rect -40 918 500 936
rect 668 996 1208 1018
rect 668 940 682 996
rect 738 940 1208 996
rect 668 918 1208 940
rect -40 440 440 918
rect 728 728 1208 918
rect 1496 1018 1976 1208
rect 2264 1018 2744 1208
rect 1496 996 2036 1018
rect 1496 940 1966 996
rect 2022 940 2036 996
rect 1496 918 2036 940
rect 2204 996 2744 1018
rect 2204 940 2218 996
rect 2274 940 2744 996
rect 2204 918 2744 940
rect 1496 728 1976 918
rect 2264 728 2744 918
rect 3032 1018 3512 1496
rect 3032 1000 3572 1018
rect 3032 936 3502 1000
rect 3566 936 3572 1000
rect 3032 918 3572 936
rect 3032 440 3512 918
rect -40 250 3512 440
rect -40 232 3572 250
rect -40 168 430 232
rect 494 168 1198 232
rect 1262 168 1966 232
rect 2030 168 2734 232
rect 2798 168 3502 232
rect 3566 168 3572 232
rect -40 150 3572 168
rect -40 -40 3512 150
<< via3 >>
rect 430 1704 494 1768
rect 1198 1704 1262 1768
rect 1966 1704 2030 1768
rect 2734 1704 2798 1768
rect 3502 1704 3566 1768
rect 430 936 494 1000
rect 3502 936 3566 1000
rect 430 168 494 232
rect 1198 168 1262 232
rect 1966 168 2030 232
rect 2734 168 2798 232
rect 3502 168 3566 232
<< mimcap >>
rect 0 1896 400 1936
rect 0 1576 40 1896
rect 360 1576 400 1896
rect 0 1536 400 1576
rect 768 1896 1168 1936
rect 768 1576 808 1896
rect 1128 1576 1168 1896
rect 768 1536 1168 1576
rect 1536 1896 1936 1936
rect 1536 1576 1576 1896
rect 1896 1576 1936 1896
rect 1536 1536 1936 1576
rect 2304 1896 2704 1936
rect 2304 1576 2344 1896
rect 2664 1576 2704 1896
rect 2304 1536 2704 1576
rect 3072 1896 3472 1936
rect 3072 1576 3112 1896
rect 3432 1576 3472 1896
rect 3072 1536 3472 1576
rect 0 1128 400 1168
rect 0 808 40 1128
rect 360 808 400 1128
rect 0 768 400 808
rect 768 1128 1168 1168
rect 768 808 808 1128
rect 1128 808 1168 1128
rect 768 768 1168 808
rect 1536 1128 1936 1168
rect 1536 808 1576 1128
rect 1896 808 1936 1128
rect 1536 768 1936 808
rect 2304 1128 2704 1168
rect 2304 808 2344 1128
rect 2664 808 2704 1128
rect 2304 768 2704 808
rect 3072 1128 3472 1168
rect 3072 808 3112 1128
rect 3432 808 3472 1128
rect 3072 768 3472 808
rect 0 360 400 400
rect 0 40 40 360
rect 360 40 400 360
rect 0 0 400 40
rect 768 360 1168 400
rect 768 40 808 360
rect 1128 40 1168 360
rect 768 0 1168 40
rect 1536 360 1936 400
rect 1536 40 1576 360
rect 1896 40 1936 360
rect 1536 0 1936 40
rect 2304 360 2704 400
rect 2304 40 2344 360
rect 2664 40 2704 360
rect 2304 0 2704 40
rect 3072 360 3472 400
rect 3072 40 3112 360
rect 3432 40 3472 360
rect 3072 0 3472 40
<< mimcapcontact >>
rect 40 1576 360 1896
rect 808 1576 1128 1896
rect 1576 1576 1896 1896
rect 2344 1576 2664 1896
rect 3112 1576 3432 1896
rect 40 808 360 1128
rect 808 808 1128 1128
rect 1576 808 1896 1128
rect 2344 808 2664 1128
rect 3112 808 3432 1128
rect 40 40 360 360
rect 808 40 1128 360
rect 1576 40 1896 360
rect 2344 40 2664 360
rect 3112 40 3432 360
<< metal4 >>
rect -380 1269 -180 2316
rect 39 1896 361 1897
rect 39 1576 40 1896
rect 360 1769 361 1896
rect 807 1896 1129 1897
rect 360 1768 495 1769
rect 360 1704 430 1768
rect 494 1704 495 1768
rect 360 1703 495 1704
rect 360 1576 361 1703
rect 39 1575 361 1576
rect 807 1576 808 1896
rect 1128 1769 1129 1896
rect 1575 1896 1897 1897
rect 1128 1768 1263 1769
rect 1128 1704 1198 1768
rect 1262 1704 1263 1768
rect 1128 1703 1263 1704
rect 1128 1576 1129 1703
rect 807 1575 1129 1576
rect 1575 1576 1576 1896
rect 1896 1769 1897 1896
rect 2343 1896 2665 1897
rect 1896 1768 2031 1769
rect 1896 1704 1966 1768
rect 2030 1704 2031 1768
rect 1896 1703 2031 1704
rect 1896 1576 1897 1703
rect 1575 1575 1897 1576
rect 2343 1576 2344 1896
rect 2664 1769 2665 1896
rect 3111 1896 3433 1897
rect 2664 1768 2799 1769
rect 2664 1704 2734 1768
rect 2798 1704 2799 1768
rect 2664 1703 2799 1704
rect 2664 1576 2665 1703
rect 2343 1575 2665 1576
rect 3111 1576 3112 1896
rect 3432 1769 3433 1896
rect 3432 1768 3567 1769
rect 3432 1704 3502 1768
rect 3566 1704 3567 1768
rect 3432 1703 3567 1704
rect 3432 1576 3433 1703
rect 3111 1575 3433 1576
rect -380 1209 3072 1269
rect -380 -380 -180 1209
rect 868 1129 1068 1209
rect 2404 1129 2604 1209
rect 39 1128 361 1129
rect 39 808 40 1128
rect 360 1001 361 1128
rect 807 1128 1129 1129
rect 360 1000 495 1001
rect 360 936 430 1000
rect 494 936 495 1000
rect 360 935 495 936
rect 360 808 361 935
rect 39 807 361 808
rect 807 808 808 1128
rect 1128 808 1129 1128
rect 807 807 1129 808
rect 1575 1128 1897 1129
rect 1575 808 1576 1128
rect 1896 808 1897 1128
rect 1575 807 1897 808
rect 2343 1128 2665 1129
rect 2343 808 2344 1128
rect 2664 808 2665 1128
rect 2343 807 2665 808
rect 3111 1128 3433 1129
rect 3111 808 3112 1128
rect 3432 1001 3433 1128
rect 3432 1000 3567 1001
rect 3432 936 3502 1000
rect 3566 936 3567 1000
rect 3432 935 3567 936
rect 3432 808 3433 935
rect 3111 807 3433 808
rect 1636 727 1836 807
rect 3652 727 3852 2316
rect 400 667 3852 727
rect 39 360 361 361
rect 39 40 40 360
rect 360 233 361 360
rect 807 360 1129 361
rect 360 232 495 233
rect 360 168 430 232
rect 494 168 495 232
rect 360 167 495 168
rect 360 40 361 167
rect 39 39 361 40
rect 807 40 808 360
rect 1128 233 1129 360
rect 1575 360 1897 361
rect 1128 232 1263 233
rect 1128 168 1198 232
rect 1262 168 1263 232
rect 1128 167 1263 168
rect 1128 40 1129 167
rect 807 39 1129 40
rect 1575 40 1576 360
rect 1896 233 1897 360
rect 2343 360 2665 361
rect 1896 232 2031 233
rect 1896 168 1966 232
rect 2030 168 2031 232
rect 1896 167 2031 168
rect 1896 40 1897 167
rect 1575 39 1897 40
rect 2343 40 2344 360
rect 2664 233 2665 360
rect 3111 360 3433 361
rect 2664 232 2799 233
rect 2664 168 2734 232
rect 2798 168 2799 232
rect 2664 167 2799 168
rect 2664 40 2665 167
rect 2343 39 2665 40
rect 3111 40 3112 360
rect 3432 233 3433 360
rect 3432 232 3567 233
rect 3432 168 3502 232
rect 3566 168 3567 232
rect 3432 167 3567 168
rect 3432 40 3433 167
rect 3111 39 3433 40
rect 3652 -380 3852 667
<< labels >>
rlabel metal4 -380 -380 -180 2316 0 c1top
port 1 nsew
rlabel metal2 -180 -380 3652 -180 0 c1bot
port 2 nsew
rlabel metal4 3652 -380 3852 2316 0 c2top
port 3 nsew
rlabel metal2 -180 2116 3652 2316 0 c2bot
port 4 nsew
rlabel metal3 -40 -40 440 440 0 dummy
port 5 nsew
<< end >>
