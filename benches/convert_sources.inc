* RESET AND MODE
vrst rst_n 0 pwl(0 0 150n 0 150.5n {vdd})
vmode mode 0 0

* TRIM WORD
* Loaded at the rising edges of frame 0 cycle 2 and frame 2 cycle 0. Each bit is the
* search code's bit from a PWL source, which falls to 0 at 2120 ns, in series with the
* found code's bit from a DC source that .control sets while the transient is stopped
* at 2110 ns.
vload trim_load 0 pwl(0 0 330n 0 330.5n {vdd} 430n {vdd} 430.5n 0
+ 2150n 0 2150.5n {vdd} 2250n {vdd} 2250.5n 0)
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vts0 trim_in0 tf0 pwl(0 {vdd*bit(code_search,0)} 2120n {vdd*bit(code_search,0)} 2120.5n 0)
vtf0 tf0 0 dc 0
vts1 trim_in1 tf1 pwl(0 {vdd*bit(code_search,1)} 2120n {vdd*bit(code_search,1)} 2120.5n 0)
vtf1 tf1 0 dc 0
vts2 trim_in2 tf2 pwl(0 {vdd*bit(code_search,2)} 2120n {vdd*bit(code_search,2)} 2120.5n 0)
vtf2 tf2 0 dc 0
vts3 trim_in3 tf3 pwl(0 {vdd*bit(code_search,3)} 2120n {vdd*bit(code_search,3)} 2120.5n 0)
vtf3 tf3 0 dc 0
vts4 trim_in4 tf4 pwl(0 {vdd*bit(code_search,4)} 2120n {vdd*bit(code_search,4)} 2120.5n 0)
vtf4 tf4 0 dc 0
vts5 trim_in5 tf5 pwl(0 {vdd*bit(code_search,5)} 2120n {vdd*bit(code_search,5)} 2120.5n 0)
vtf5 tf5 0 dc 0
vts6 trim_in6 tf6 pwl(0 {vdd*bit(code_search,0)} 2120n {vdd*bit(code_search,0)} 2120.5n 0)
vtf6 tf6 0 dc 0
vts7 trim_in7 tf7 pwl(0 {vdd*bit(code_search,1)} 2120n {vdd*bit(code_search,1)} 2120.5n 0)
vtf7 tf7 0 dc 0
vts8 trim_in8 tf8 pwl(0 {vdd*bit(code_search,2)} 2120n {vdd*bit(code_search,2)} 2120.5n 0)
vtf8 tf8 0 dc 0
vts9 trim_in9 tf9 pwl(0 {vdd*bit(code_search,3)} 2120n {vdd*bit(code_search,3)} 2120.5n 0)
vtf9 tf9 0 dc 0
vts10 trim_in10 tf10 pwl(0 {vdd*bit(code_search,4)} 2120n {vdd*bit(code_search,4)} 2120.5n 0)
vtf10 tf10 0 dc 0
vts11 trim_in11 tf11 pwl(0 {vdd*bit(code_search,5)} 2120n {vdd*bit(code_search,5)} 2120.5n 0)
vtf11 tf11 0 dc 0

* INPUT
* Differential through 1 kOhm a side, stepped in cycle 5 of the frame before. The search
* frame takes 0.37 V, whose first residues stay clear of the thresholds, frame 2 converts
* zero and frames 3 to 10 the eight inputs.
vinc inc 0 0.9
vinh inp_source inc pwl(0 0.185 1700n 0.185 1701n 0 2700n 0 2701n -0.225 3700n -0.225
+ 3701n -0.155 4700n -0.155 4701n -0.085 5700n -0.085 5701n -0.02 6700n -0.02 6701n 0.03
+ 7700n 0.03 7701n 0.095 8700n 0.095 8701n 0.165 9700n 0.165 9701n 0.225)
vinl inc inn_source pwl(0 0.185 1700n 0.185 1701n 0 2700n 0 2701n -0.225 3700n -0.225
+ 3701n -0.155 4700n -0.155 4701n -0.085 5700n -0.085 5701n -0.02 6700n -0.02 6701n 0.03
+ 7700n 0.03 7701n 0.095 8700n 0.095 8701n 0.165 9700n 0.165 9701n 0.225)
rinp inp_source vinp 1k
rinn inn_source vinn 1k
