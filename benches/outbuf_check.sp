* ==========================================================================
* outbuf_check.sp -- current, distortion, noise and input load
* ==========================================================================

.include netlist/ladder.param

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Vbuffer  vdd      vddbuf  0
Ibias    vdd      ibias   10u
Xbias    ibias    nb      pb      vdd      0        bias

* --------------------------------------------------------------------------
* Buffer with its pin load, 0.2 Vpp at 200 kHz
* --------------------------------------------------------------------------
Vsource  source   0       dc {vdd/2} ac 1 sin({vdd/2} 0.1 200k)
Rsource  source   in      1k
Xbuffer  in       out     nb      vddbuf   0        out_buffer
Rload    out      load    500
Cload    load     0       5p

.control
set num_threads=1

* Operating point
op
let idd_ua    = i(vbuffer) * 1e6
let offset_mv = (v(out) - v(in)) * 1e3
print idd_ua offset_mv

* Input capacitance at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = -imag(i(vsource)) / (2*pi*1e6) * 1e15
print cin_ff

* Input-referred noise, 1 kHz to 2 MHz; includes Rsource (5.7 uVrms)
noise v(out) vsource dec 50 1k 2meg
let vn_in_uv  = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_in_uv vn_out_uv

* Third harmonic over the last of five periods
tran 10n 25u 0 10n
fourier 200k v(out)
let hd3_dbc = 20*log10(fourier11[1][3] / fourier11[1][1])
let hd2_dbc = 20*log10(fourier11[1][2] / fourier11[1][1])
print hd3_dbc hd2_dbc
.endc
.end
