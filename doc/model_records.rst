Model records
=============

The Verilog-A model carries the records that take too long for CI: the chain
over 0.5 to 5 GHz in every state, and a Monte Carlo of the DAC. You make them
with ``make model-band`` and ``make model-mc``, and each writes its tables to
build/model/records. The figures below come from both targets run on commit
135636d on 2026-12-20. Each names what it ran, and a record
that missed is kept with the cause.

Full band
---------

``make model-band`` runs the model bench at tt, which leaves its block runs
and both fits in build/model/band_run. It then runs the model network in every
state from 0.5 to 5 GHz in 50 MHz steps, once with the wide fit (0.5 to 5 GHz)
and once with the narrow fit (2.0 to 2.9 GHz), and the transistor chain in
every state at each 0.5 GHz. At each frequency the RMS phase and gain error of
the 32 states are taken as the sparams bench takes them at 2.45 GHz, against
steps of 11.25 deg.

.. list-table:: Model and chain at tt
   :header-rows: 1

   * - GHz
     - RMS phase error, chain (deg)
     - model, wide fit
     - model, narrow fit
     - RMS gain error, chain (dB)
     - model, wide fit
     - mean gain, chain (dB)
     - model, wide fit
     - largest state phase difference, wide fit (deg)
   * - 0.5
     - 76.21
     - 82.87
     - 82.89
     - 8.94
     - 8.94
     - -94.95
     - -95.11
     - 109.59
   * - 1.0
     - 74.36
     - 74.63
     - 74.60
     - 7.22
     - 7.23
     - -57.70
     - -57.90
     - 0.78
   * - 1.5
     - 45.33
     - 45.33
     - 45.32
     - 4.01
     - 4.02
     - -23.60
     - -23.93
     - 0.16
   * - 2.0
     - 7.55
     - 7.60
     - 7.60
     - 0.97
     - 0.96
     - -0.47
     - -0.83
     - 0.15
   * - 2.5
     - 1.61
     - 1.62
     - 1.60
     - 0.27
     - 0.27
     - 4.11
     - 3.90
     - 0.10
   * - 3.0
     - 19.46
     - 19.44
     - 19.47
     - 1.01
     - 1.00
     - -0.30
     - -0.30
     - 0.11
   * - 3.5
     - 32.52
     - 32.51
     - 32.54
     - 2.36
     - 2.36
     - -9.08
     - -8.87
     - 0.14
   * - 4.0
     - 38.92
     - 38.92
     - 38.95
     - 4.01
     - 4.00
     - -23.25
     - -22.92
     - 0.16
   * - 4.5
     - 42.21
     - 42.22
     - 42.26
     - 5.42
     - 5.41
     - -34.63
     - -34.21
     - 0.29
   * - 5.0
     - 44.31
     - 44.34
     - 44.39
     - 6.61
     - 6.61
     - -43.72
     - -43.21
     - 0.49

From 1 to 5 GHz the model follows the chain's RMS phase error within 0.3 deg,
and no single state differs by more than 0.8 deg. Across the band the model's
RMS phase error is 0.47 deg at 2.3 GHz, 0.98 deg at 2.45 GHz and 1.62 deg at
2.5 GHz, and it passes 5 deg at 2.64 GHz. The wide fit reads the mean gain
0.2 to 0.3 dB low around the centre (4.04 dB against 4.31 dB at 2.45 GHz),
where the narrow fit is within 0.01 dB. Its stage and VGA forms trade the
centre of the band for its edges, which is why the bench compares the chain
with the narrow fit.

The record misses at 0.5 GHz, where the chain is 95 dB down. There the model
gives 82.9 deg RMS against the chain's 76.2 deg, and single states differ by up
to 110 deg, because paths far below the through path set the phase and the
fitted forms do not hold them. Do not take the model's phase below 1 GHz.

The largest S-parameter error of each block's fit, in 50 ohm, at tt:

.. list-table:: Fit residuals at tt
   :header-rows: 1

   * - block
     - 2.0 to 2.9 GHz
     - 0.5 to 5 GHz
   * - lumped_inductor
     - 0.0002
     - 0.0003
   * - hybrid90_lp
     - 0.0001
     - 0.0001
   * - hybrid90_hp
     - 0.0001
     - 0.0001
   * - hybrid180
     - 0.0003
     - 0.0004
   * - spdt
     - 0.0039
     - 0.020
   * - buffer
     - 0.0014
     - 0.046
   * - driver
     - 0.0033
     - 0.088
   * - vga_pair
     - 0.015
     - 0.030

Monte Carlo of the DAC
----------------------

``make model-mc`` runs the model bench in ten mismatch samples at tt and at
ss_cold, with its nominal run at each. benches/model_records.toml adds a row
with samples to the sign-off configuration for this, and CI never runs it.
From each sample's fit it takes the four transconductances of every DAC bit,
and of the feedthrough of each VGA, at 2.45 GHz. It then draws 200 model
samples at each corner. The four values of a bit (or of a feedthrough) come
from a normal distribution with the covariance they have over the ten
samples, apart from the other bits, because every bit has units and pairs of
its own. Each drawn value keeps the nominal pole, and gm and the zero are set
to meet it at 2.45 GHz. Every other block keeps its nominal fit, and the draw
uses the fixed seed 2450. The model then runs the 32 states of each sample.

.. list-table:: Monte Carlo of the DAC, 200 model samples at each corner
   :header-rows: 1

   * - corner
     - figure
     - mean
     - sigma
     - 95th percentile
     - largest
     - over the limit
   * - tt
     - phase_rms_deg
     - 1.039
     - 0.121
     - 1.303
     - 1.397
     - 0 of 200
   * - tt
     - gain_rms_db
     - 0.247
     - 0.023
     - 0.295
     - 0.313
     - 0 of 200
   * - ss_cold
     - phase_rms_deg
     - 2.678
     - 0.122
     - 2.918
     - 3.166
     - 0 of 200
   * - ss_cold
     - gain_rms_db
     - 0.596
     - 0.052
     - 0.684
     - 0.722
     - 0 of 200

No sample reaches the 5 deg or 1.5 dB limit, and the largest are 3.17 deg and
0.72 dB at ss_cold. The spread of RMS phase error (sigma 0.12 deg at both
corners) is about half that of the chain's own ten samples (sigma 0.26 deg
from 1.03 to 1.72 deg at tt, and 0.22 deg from 2.63 to 3.40 deg at ss_cold),
because the
draw holds only the DAC and pair mismatch of the VGA pair, while the chain's
samples hold the mismatch of every device, the SPDT switches and MIM plates
included.

The model bench's own samples are listed below. The block runs and the
chain are separate decks, and ngspice draws each instance's mismatch in the
order of its deck, so in one sample the model and the chain see different
draws. Their differences (up to 0.95 deg at tt and 1.06 deg at ss_cold) show
the spread between two draws, not the error of the model, which the nominal
runs put at 0.012 deg at tt and 0.00004 deg at ss_cold.

.. list-table:: Mismatch samples of the model bench
   :header-rows: 1

   * - corner
     - sample
     - model phase (deg)
     - chain phase (deg)
     - delta (deg)
     - largest state delta (deg)
   * - tt
     - 1
     - 0.993
     - 1.720
     - 0.727
     - 1.439
   * - tt
     - 2
     - 0.962
     - 1.587
     - 0.625
     - 1.842
   * - tt
     - 3
     - 1.702
     - 1.027
     - 0.675
     - 2.149
   * - tt
     - 4
     - 1.280
     - 1.593
     - 0.314
     - 2.177
   * - tt
     - 5
     - 1.580
     - 1.346
     - 0.234
     - 1.815
   * - tt
     - 6
     - 0.978
     - 1.500
     - 0.522
     - 1.095
   * - tt
     - 7
     - 0.805
     - 1.577
     - 0.772
     - 2.030
   * - tt
     - 8
     - 1.184
     - 1.100
     - 0.084
     - 0.890
   * - tt
     - 9
     - 1.459
     - 1.126
     - 0.333
     - 1.106
   * - tt
     - 10
     - 0.722
     - 1.668
     - 0.946
     - 1.654
   * - ss_cold
     - 1
     - 2.703
     - 3.141
     - 0.438
     - 1.654
   * - ss_cold
     - 2
     - 2.747
     - 3.143
     - 0.396
     - 2.338
   * - ss_cold
     - 3
     - 2.927
     - 2.629
     - 0.298
     - 2.460
   * - ss_cold
     - 4
     - 2.696
     - 2.959
     - 0.263
     - 2.469
   * - ss_cold
     - 5
     - 2.971
     - 3.094
     - 0.123
     - 1.895
   * - ss_cold
     - 6
     - 2.787
     - 3.012
     - 0.226
     - 1.265
   * - ss_cold
     - 7
     - 2.487
     - 2.923
     - 0.436
     - 2.257
   * - ss_cold
     - 8
     - 2.657
     - 2.854
     - 0.197
     - 1.402
   * - ss_cold
     - 9
     - 2.870
     - 2.813
     - 0.058
     - 0.976
   * - ss_cold
     - 10
     - 2.343
     - 3.404
     - 1.061
     - 2.223

The first ``make model-mc`` failed. It drew each bit's gm, zero and pole
directly from their covariance over the ten fits, and gave at tt a mean RMS
phase error of 9.12 deg (sigma 9.01 deg, largest 52.3 deg), with 115 of 200
samples over 5 deg and 36 of 200 over 1.5 dB of RMS gain error. At ss_cold it
gave a mean of 2.90 deg and one sample at 5.11 deg. The zero of one
feedthrough entry of VGA B ranged from 9 ns to 4.1 us over the samples,
because the real part of that small entry passes near zero, and the draw
paired such zeros with ordinary transconductances. That run used the mismatch
samples of commit ec50b90, whose block runs held every block in one deck. The
draw was changed to the complex values at 2.45 GHz described above.
