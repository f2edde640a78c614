Trim error over mismatch samples
================================

This page is written by ``make trim300`` and records one run of the trim command bench
on the schematic of all four blocks: ``signoff sim signoff/tilref.toml trim --corner tt --samples 300 -j 2``. Every sample is read once at
mid-scale, trimmed with the code computed from that reading, and measured at that code.
The run holds 300 mismatch samples at tt temp=27 vdd=1.8, seeds 1 to 300.

The sink error and the source error are taken from 10 uA, and source_sink_pct is
source/sink - 1 at the trimmed code, all in percent. Sigma is the sample deviation.

.. list-table:: Trimmed outputs, schematic
   :header-rows: 1

   * - Figure (%)
     - Least
     - Greatest
     - Sigma
   * - sink_error_pct
     - -0.640
     - +0.686
     - 0.362
   * - source_error_pct
     - -1.124
     - +0.970
     - 0.407
   * - source_sink_pct
     - -0.595
     - +0.387
     - 0.178

signoff's verdicts in the same run, on the rows that judge these samples:

::

   row trimmed_sink, met on the schematic: 0.686112 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 97; 300 values from -0.63964 to 0.68611
   row trimmed_source, met on the schematic: -1.12375 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 232; 300 values from -1.1238 to 0.9704
   row source_sink_match, met on the schematic: 0.1778075 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
