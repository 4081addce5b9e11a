Crossings
=========

The locked corners put the passives at their slow corner with slow transistors and at their
fast corner with fast ones, and pair low supply with slow and high supply with fast. The
crossings are the other combinations that the specification's ranges allow: slow
transistors at 1.98 V, fast transistors at 1.62 V, sf and fs at 1.62 V, and the passives
against the transistors (ss with resistors and capacitors low, ff with them high). Each is
run at -40 C and 85 C. They are kept out of CI, in their own configuration
(``benches/crossings.toml``), whose rows are the specification's limits.

``make crossings`` runs ``signoff run benches/crossings.toml -j 3``. It runs ``ota_ac``,
``loop``, ``cmloop`` and ``startup`` at every crossing, and the ``stage`` transient at the
four crossings where the short testbenches come nearest their rows: the slowest loop
(``fs_hot``), the lowest OTA gain (``sf_hot``) and the least CMFB headroom (``sf_cold`` and
``ff_cold_1v62``).

On the extracted core, with the boosted cascodes
------------------------------------------------

The figures below come from one run of ``make crossings JOBS=4`` on the core as it stands,
with the gain boosters, their references and the gate equaliser drawn, the NMOS cascodes at
52 um and the hold load at 1.68 pF. Every testbench simulates the extracted core (capacitance
only) with the switch network and the clock generator on the schematic. The run took 13.0
minutes of wall time and 50.8 CPU minutes, with little else running. It ended in SIGNOFF FAIL:
``loop_ugf`` is 39.4 MHz at ``fs_hot`` against 40 MHz, the only row missed, which stands on
the pending list. At ss_hot, the locked corner nearest it, the CI run gave 42.2 MHz. The
phase margins are the worse of the hold and amplify phases. The OTA's gain is 86.4 dB at
worst, against 66.5 dB before the boosters.

.. list-table::
   :header-rows: 1
   :widths: 12 18 9 9 9 9 8 9 9 8

   * - Corner
     - Process, supply, temperature, passives
     - ``ota_ac`` gain (dB)
     - ``loop`` ugf (MHz)
     - ``loop`` phase margin (deg)
     - ``cmloop`` phase margin (deg)
     - ``startup`` (us)
     - ``stage`` settling (ns)
     - ``stage`` gain error (%)
     - ``stage`` common mode (mV)
   * - Limit
     -
     - 66 min
     - 40 min
     - 60 min
     - 55 min
     - 5 max
     - 150 max
     - 1 max
     - 30 max
   * - ``ss_cold_1v98``
     - ss, 1.98 V, -40 C, high
     - 98.2
     - 61.7
     - 80.5
     - 72.4
     - 2.8
     - not run
     - not run
     - not run
   * - ``ss_hot_1v98``
     - ss, 1.98 V, 85 C, high
     - 96.9
     - 45.2
     - 80.7
     - 72.2
     - 3.2
     - not run
     - not run
     - not run
   * - ``ff_cold_1v62``
     - ff, 1.62 V, -40 C, low
     - 93.5
     - 61.7
     - 71.1
     - 62.3
     - 2.0
     - 35.3
     - 0.077
     - 7.9
   * - ``ff_hot_1v62``
     - ff, 1.62 V, 85 C, low
     - 89.6
     - 44.8
     - 76.1
     - 65.0
     - 3.2
     - not run
     - not run
     - not run
   * - ``sf_cold``
     - sf, 1.62 V, -40 C, high
     - 91.5
     - 56.4
     - 72.0
     - 67.9
     - 3.2
     - 40.1
     - 0.637
     - 12.7
   * - ``sf_hot``
     - sf, 1.62 V, 85 C, high
     - 90.1
     - 41.3
     - 75.5
     - 66.9
     - 3.6
     - 45.4
     - 0.011
     - 10.9
   * - ``fs_cold``
     - fs, 1.62 V, -40 C, high
     - 94.2
     - 56.9
     - 78.7
     - 71.3
     - 3.6
     - not run
     - not run
     - not run
   * - ``fs_hot``
     - fs, 1.62 V, 85 C, high
     - 86.4
     - 39.4
     - 82.2
     - 72.1
     - 3.6
     - 38.0
     - 0.041
     - 2.4
   * - ``ss_cold_low``
     - ss, 1.62 V, -40 C, low
     - 93.9
     - 65.6
     - 75.8
     - 69.8
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C, low
     - 91.0
     - 45.8
     - 74.8
     - 64.3
     - 3.2
     - not run
     - not run
     - not run
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C, high
     - 97.9
     - 62.0
     - 79.4
     - 73.0
     - 2.8
     - not run
     - not run
     - not run
   * - ``ff_hot_high``
     - ff, 1.98 V, 85 C, high
     - 95.9
     - 45.4
     - 80.5
     - 73.0
     - 3.2
     - not run
     - not run
     - not run

The ``stage`` testbench also prints the figures of the project's own full-scale and memory
rows, which are not rows of this configuration. The memory misses its 0.025% row at
``ff_cold_1v62`` and, many times over, at ``sf_cold``, and the full-scale settling misses its
150 ns row at ``fs_hot``. The figures below are as ``signoff sim benches/crossings.toml stage
--corner CORNER`` printed them on the same core, a run that gave the table's settling, gain
error and common mode at all four crossings. Both misses stand on the pending list, and their
causes have not been separated.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Full-scale static gain error (%)
     - Full-scale settling (ns)
     - Memory, inputs of +-0.4 V (%)
     - Memory, inputs of +-0.25 V (%)
   * - Limit
     - 1 max
     - 150 max
     - 0.025 max
     - 0.025 max
   * - ``ff_cold_1v62``
     - 0.016
     - 36.8
     - 0.026, missed
     - 0.055, missed
   * - ``sf_cold``
     - 0.518
     - 41.9
     - 0.538, missed
     - 0.599, missed
   * - ``sf_hot``
     - 0.028
     - 45.1
     - 0.0088
     - 0.0064
   * - ``fs_hot``
     - 0.278
     - 168.5, missed
     - 0.0077
     - 0.0007

The static gain errors are taken from each group's repeated inputs, so they are the gain to a
held input, g / (1 - mu) with mu the memory. The half-scale gain error of 0.64% at
``sf_cold`` in the first table, and its full-scale one of 0.52%, are therefore nearly all
memory, against 0.01 to 0.08% at half scale at the other three crossings and 0.05% or less at
the five corners. Both meet their rows.

On the extracted core, after the output-range rebudget
------------------------------------------------------

The figures below come from one run of ``make crossings JOBS=3`` on the core as it stands:
the OTA's stacks rebudgeted for the output range, the core redrawn with its sinks in four
rows, the input clear widened and the outputs shorted before each amplify phase. Every
testbench simulates the extracted core (capacitance only) with the switch network and the
clock generator on the schematic. The run ended in SIGNOFF PASS, every row met. It took about
16 minutes of wall time, beside a CI run on the same machine. The phase margins are the worse
of the hold and amplify phases.

.. list-table::
   :header-rows: 1
   :widths: 12 18 9 9 9 9 8 9 9 8

   * - Corner
     - Process, supply, temperature, passives
     - ``ota_ac`` gain (dB)
     - ``loop`` ugf (MHz)
     - ``loop`` phase margin (deg)
     - ``cmloop`` phase margin (deg)
     - ``startup`` (us)
     - ``stage`` settling (ns)
     - ``stage`` gain error (%)
     - ``stage`` common mode (mV)
   * - Limit
     -
     - 66 min
     - 40 min
     - 60 min
     - 55 min
     - 5 max
     - 150 max
     - 1 max
     - 30 max
   * - ``ss_cold_1v98``
     - ss, 1.98 V, -40 C, high
     - 70.1
     - 59.8
     - 80.9
     - 69.4
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_1v98``
     - ss, 1.98 V, 85 C, high
     - 69.4
     - 43.9
     - 82.7
     - 67.6
     - 2.8
     - not run
     - not run
     - not run
   * - ``ff_cold_1v62``
     - ff, 1.62 V, -40 C, low
     - 68.5
     - 67.9
     - 79.3
     - 69.5
     - 2.4
     - 24.8
     - 0.23
     - 0.4
   * - ``ff_hot_1v62``
     - ff, 1.62 V, 85 C, low
     - 66.6
     - 50.2
     - 81.7
     - 66.5
     - 2.8
     - not run
     - not run
     - not run
   * - ``sf_cold``
     - sf, 1.62 V, -40 C, high
     - 68.1
     - 61.7
     - 81.3
     - 77.4
     - 2.4
     - 29.8
     - 0.22
     - 0.4
   * - ``sf_hot``
     - sf, 1.62 V, 85 C, high
     - 66.7
     - 44.3
     - 83.1
     - 70.1
     - 2.8
     - 37.6
     - 0.31
     - 1.2
   * - ``fs_cold``
     - fs, 1.62 V, -40 C, high
     - 68.2
     - 59.6
     - 79.7
     - 73.6
     - 2.0
     - not run
     - not run
     - not run
   * - ``fs_hot``
     - fs, 1.62 V, 85 C, high
     - 66.5
     - 43.5
     - 82.1
     - 69.5
     - 2.8
     - 38.9
     - 0.31
     - 4.3
   * - ``ss_cold_low``
     - ss, 1.62 V, -40 C, low
     - 68.0
     - 72.4
     - 79.4
     - 76.1
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C, low
     - 66.7
     - 49.4
     - 81.2
     - 67.1
     - 2.8
     - not run
     - not run
     - not run
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C, high
     - 70.4
     - 60.7
     - 85.7
     - 71.6
     - 2.0
     - not run
     - not run
     - not run
   * - ``ff_hot_high``
     - ff, 1.98 V, 85 C, high
     - 69.3
     - 44.9
     - 87.0
     - 69.8
     - 2.8
     - not run
     - not run
     - not run

The lowest margins are the gain at ``fs_hot`` (66.5 dB, 0.5 dB over the row) and the
unity-gain frequency there (43.5 MHz). The rebudget traded gain at the hot, low-supply
crossings for output range, and ``sf_hot``, which the core's own configuration keeps as a
corner, gives 66.6 dB.

On the extracted core, before the rebudget
------------------------------------------

The figures below come from one run of ``make crossings JOBS=4`` with the core drawn, so
every testbench simulates its extracted layout (capacitance only) with the switch network and
the clock generator on the schematic. The run ended in SIGNOFF PASS, every row met, after
22.5 minutes of wall time on four cores. The phase margins are the worse of the hold and
amplify phases, and in every case the hold phase sets them.

.. list-table::
   :header-rows: 1
   :widths: 12 18 9 9 9 9 8 9 9 8

   * - Corner
     - Process, supply, temperature, passives
     - ``ota_ac`` gain (dB)
     - ``loop`` ugf (MHz)
     - ``loop`` phase margin (deg)
     - ``cmloop`` phase margin (deg)
     - ``startup`` (us)
     - ``stage`` settling (ns)
     - ``stage`` gain error (%)
     - ``stage`` common mode (mV)
   * - Limit
     -
     - 66 min
     - 40 min
     - 60 min
     - 55 min
     - 5 max
     - 150 max
     - 1 max
     - 30 max
   * - ``ss_cold_1v98``
     - ss, 1.98 V, -40 C, high
     - 73.1
     - 58.6
     - 77.4
     - 70.4
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_1v98``
     - ss, 1.98 V, 85 C, high
     - 71.7
     - 42.9
     - 79.3
     - 69.4
     - 2.4
     - not run
     - not run
     - not run
   * - ``ff_cold_1v62``
     - ff, 1.62 V, -40 C, low
     - 71.1
     - 66.5
     - 75.7
     - 70.4
     - 2.4
     - 26.4
     - 0.26
     - 1.6
   * - ``ff_hot_1v62``
     - ff, 1.62 V, 85 C, low
     - 67.9
     - 49.0
     - 78.5
     - 68.7
     - 2.8
     - not run
     - not run
     - not run
   * - ``sf_cold``
     - sf, 1.62 V, -40 C, high
     - 70.4
     - 60.1
     - 77.6
     - 78.7
     - 2.4
     - 32.0
     - 0.24
     - 1.7
   * - ``sf_hot``
     - sf, 1.62 V, 85 C, high
     - 67.7
     - 43.0
     - 79.9
     - 72.6
     - 2.8
     - 41.3
     - 0.71
     - 1.1
   * - ``fs_cold``
     - fs, 1.62 V, -40 C, high
     - 70.9
     - 58.5
     - 76.7
     - 74.2
     - 2.8
     - not run
     - not run
     - not run
   * - ``fs_hot``
     - fs, 1.62 V, 85 C, high
     - 67.8
     - 42.5
     - 79.3
     - 71.5
     - 2.8
     - 41.4
     - 0.65
     - 3.9
   * - ``ss_cold_low``
     - ss, 1.62 V, -40 C, low
     - 70.6
     - 71.5
     - 76.3
     - 76.2
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C, low
     - 67.7
     - 48.5
     - 78.2
     - 69.1
     - 2.8
     - not run
     - not run
     - not run
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C, high
     - 73.3
     - 59.1
     - 82.6
     - 72.9
     - 2.0
     - not run
     - not run
     - not run
   * - ``ff_hot_high``
     - ff, 1.98 V, 85 C, high
     - 71.6
     - 43.6
     - 84.1
     - 71.7
     - 2.8
     - not run
     - not run
     - not run

The lowest margins are the gain at ``sf_hot`` (1.7 dB), which the core's own configuration
keeps as a corner, and the unity-gain frequency at ``fs_hot`` (2.5 MHz).

On the schematic, before drawing
--------------------------------

The figures below are from the schematic, with junction areas and estimated wire loads, and
come from one run of ``make crossings`` made before the core was drawn (SIGNOFF PASS, every
row met). The phase margins are the worse of the hold and amplify phases, and in every case
the hold phase sets them.

.. list-table::
   :header-rows: 1
   :widths: 12 18 9 9 9 9 8 9 9 8

   * - Corner
     - Process, supply, temperature, passives
     - ``ota_ac`` gain (dB)
     - ``loop`` ugf (MHz)
     - ``loop`` phase margin (deg)
     - ``cmloop`` phase margin (deg)
     - ``startup`` (us)
     - ``stage`` settling (ns)
     - ``stage`` gain error (%)
     - ``stage`` common mode (mV)
   * - Limit
     -
     - 66 min
     - 40 min
     - 60 min
     - 55 min
     - 5 max
     - 150 max
     - 1 max
     - 30 max
   * - ``ss_cold_1v98``
     - ss, 1.98 V, -40 C, high
     - 73.1
     - 61.6
     - 80.2
     - 67.2
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_1v98``
     - ss, 1.98 V, 85 C, high
     - 71.7
     - 45.1
     - 82.3
     - 66.9
     - 2.4
     - not run
     - not run
     - not run
   * - ``ff_cold_1v62``
     - ff, 1.62 V, -40 C, low
     - 71.0
     - 70.6
     - 78.2
     - 67.6
     - 2.0
     - 25.8
     - 0.22
     - 11.8
   * - ``ff_hot_1v62``
     - ff, 1.62 V, 85 C, low
     - 67.8
     - 52.1
     - 81.2
     - 66.7
     - 2.4
     - not run
     - not run
     - not run
   * - ``sf_cold``
     - sf, 1.62 V, -40 C, high
     - 70.4
     - 63.3
     - 81.0
     - 75.8
     - 2.4
     - 31.3
     - 0.23
     - 9.5
   * - ``sf_hot``
     - sf, 1.62 V, 85 C, high
     - 67.7
     - 45.3
     - 83.2
     - 70.7
     - 2.8
     - 40.3
     - 0.70
     - 7.4
   * - ``fs_cold``
     - fs, 1.62 V, -40 C, high
     - 70.9
     - 61.5
     - 79.9
     - 71.6
     - 2.4
     - not run
     - not run
     - not run
   * - ``fs_hot``
     - fs, 1.62 V, 85 C, high
     - 67.8
     - 44.7
     - 82.4
     - 69.6
     - 2.8
     - 41.2
     - 0.65
     - 13.0
   * - ``ss_cold_low``
     - ss, 1.62 V, -40 C, low
     - 70.6
     - 76.5
     - 79.4
     - 73.6
     - 2.0
     - not run
     - not run
     - not run
   * - ``ss_hot_low``
     - ss, 1.62 V, 85 C, low
     - 67.7
     - 51.7
     - 81.4
     - 66.7
     - 2.4
     - not run
     - not run
     - not run
   * - ``ff_cold_high``
     - ff, 1.98 V, -40 C, high
     - 73.2
     - 62.1
     - 84.9
     - 70.3
     - 2.0
     - not run
     - not run
     - not run
   * - ``ff_hot_high``
     - ff, 1.98 V, 85 C, high
     - 71.6
     - 45.8
     - 86.7
     - 69.8
     - 2.4
     - not run
     - not run
     - not run

The amplify phase's own margins are 86.9 to 95.9 degrees in ``loop`` and 76.4 to 86.8
degrees in ``cmloop``. Before the sinks' drain voltage was set by a device that tracks them,
``ota_ac`` gave 61.2 dB at ``ss_hot_low``, 66.0 dB at ``ff_hot_1v62`` and 66.4 dB at
``ss_cold_low``, and ``loop`` gave 41.4 MHz at ``fs_hot`` (see the design failures). At 1.62 V
and 85 C the OTA gain stays between 67.7 and 67.8 dB whatever the process, because the
cascodes' headroom caps it there.
