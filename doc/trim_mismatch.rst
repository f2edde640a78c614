Trim error over mismatch samples
================================

This page is written by ``make trim300`` and records one run of the trim command bench,
``signoff sim signoff/tilref.toml trim --corner tt --samples 300 -j 2``, on the schematic
of tilref_mirror, tilref_trim and the extracted layout of tilref_core, tilref_startup.
Every sample is read once at mid-scale, trimmed with the code computed from that reading,
and measured at that code. The run holds 300 mismatch samples at tt temp=27 vdd=1.8, seeds
1 to 300.

The sink error and the source error are taken from 10 uA, and source_sink_pct is
source/sink - 1 at the trimmed code, all in percent. Sigma is the sample deviation.

.. list-table:: Trimmed outputs
   :header-rows: 1

   * - Figure (%)
     - Least
     - Greatest
     - Sigma
   * - sink_error_pct
     - -0.695
     - +0.676
     - 0.407
   * - source_error_pct
     - -1.084
     - +0.899
     - 0.462
   * - source_sink_pct
     - -0.662
     - +0.455
     - 0.189

signoff's verdicts in the same run, on the rows that judge these samples:

::

   row trimmed_sink, met on the schematic: -0.695175 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 67; 300 values from -0.69517 to 0.67621
   row trimmed_source, met on the schematic: -1.08388 % (at least -2, at most 2) at tt temp=27 vdd=1.8 sample 261; 300 values from -1.0839 to 0.89938
   row source_sink_match, met on the schematic: 0.1890129 % (at most 0.3) at tt temp=27 vdd=1.8, sigma of 300 samples
