Trim error over mismatch samples
================================

This page is written by ``make trim300`` and records one run of the trim command bench,
``signoff sim signoff/tilref.toml trim --corner tt --samples 300 -j 4``, on the schematic
of tilref_network, tilref_branch and the extracted layout of tilref_core, tilref_startup,
tilref_mirror, tilref_trim. Every sample is read once at mid-scale, trimmed with the code
computed from that reading, and measured at that code. The run holds 300 mismatch samples
at tt temp=27 vdd=1.8, seeds 1 to 300.

The sink error and the source error are taken from 10 uA, and source_sink_pct is
source/sink - 1 at the trimmed code, all in percent. Sigma is the sample deviation.

.. list-table:: Trimmed outputs
   :header-rows: 1

   * - Figure (%)
     - Least
     - Greatest
     - Sigma
   * - sink_error_pct
     - -0.653
     - +0.702
     - 0.393
   * - source_error_pct
     - -1.187
     - +1.066
     - 0.453
   * - source_sink_pct
     - -0.625
     - +0.604
     - 0.203

signoff's verdicts in the same run, on the rows that judge these samples:

::

   row trimmed_sink, met on the schematic: 0.701694 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 253; 300 values from -0.65296 to 0.70169
   row trimmed_source, met on the schematic: -1.18748 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 276; 300 values from -1.1875 to 1.066
   row source_sink_match, met on the schematic: 0.2034914 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch_trimmed_high, missed on the schematic: 2.44136 % (at most 2) at tt temp=27 vdd=1.8 sample 181; 300 values from -1.1929 to 2.4414, 2 outside
   row branch_trimmed_low, missed on the schematic: -3.3101 % (at least -2) at tt temp=27 vdd=1.8 sample 113; 300 values from -3.3101 to 1.0515, 5 outside
   row branch1_sink_match, missed on the schematic: 0.3043024 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch1_source_match, missed on the schematic: 0.718803 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch2_sink_match, missed on the schematic: 0.311371 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch2_source_match, missed on the schematic: 0.7152789 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch3_sink_match, missed on the schematic: 0.3134977 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
   row branch3_source_match, missed on the schematic: 0.7251399 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
