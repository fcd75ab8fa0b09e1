* ==============================================================================
* fibres.sp: fibre subcircuits, generated
* ==============================================================================
* Written by "python3 -m viotap.channel --fibres > benches/lib/fibres.sp"
* from the fibres of viotap/channel.py. Do not edit, change the fibre
* there and write the file again. Needs bessel4 of channel.sp.

* 5 dB at 5 GHz, one mode
.subckt fibre_short in out
Xlowpass  in      out     bessel4  r1=53.5919  l1=7.82404e-10  r2=30.9733  l2=6.2251e-10
.ends fibre_short

* 9 dB at 5 GHz, modes of 1 at 0 ps, 0.4 at 150 ps
.subckt fibre_long in out
Xlowpass  in      mode    bessel4  r1=69.9144  l1=1.33157e-09  r2=40.4068  l2=1.05945e-09
Esend2    send2   0       mode    0       2
Rsend2    send2   near2   50
Tmode2    near2   0       far2    0       z0=50 td=150p
Rfar2     far2    0       50
Esum1     out     sum1    mode    0       0.714285714286
Esum2     sum1    0       far2    0       0.285714285714
.ends fibre_long

* 12 dB at 5 GHz, modes of 1 at 0 ps, 1 at 150 ps
.subckt fibre_deep in out
Xlowpass  in      mode    bessel4  r1=80.4737  l1=1.76417e-09  r2=46.5095  l2=1.40364e-09
Esend2    send2   0       mode    0       2
Rsend2    send2   near2   50
Tmode2    near2   0       far2    0       z0=50 td=150p
Rfar2     far2    0       50
Esum1     out     sum1    mode    0       0.5
Esum2     sum1    0       far2    0       0.5
.ends fibre_deep
