Design review
=============

The first review of the plan (R1 to R9) is kept in ``docs/review.md``. A second review of the plan and the
specification followed, again by reading. Each of its cases below was run on the shortest bench that
shows it, at the corner or crossing named, and the table gives what that run found. Every figure is
from the schematic, made with ``signoff sim`` of the named bench on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case in the plan
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - Power-down turns every tap switch off while the VREFN ends stay wired, so both strings and VCMO fall to
       VREFN, and the driver's common mode with them. At release VCMO recovers through high-ohmic resistors in
       well over 100 ns.
     - High: the wake-up row.
     - In power-down, PMOS switches cut the string's middle taps from VCMO and join an always-on divider of
       about 2 uA, tapped at the strings' own middle ratio. The converter benches take the input common mode
       from the VCMO pin, loaded by 1 pF.
     - Bench ``ladder``: VCMO moves 0.9 mV between converting and power-down at tt (row ``vcmo_hold``);
       ``wake.settle_ns``.
   * - S2
     - At ff, 85 C and 1.08 V, a crossing that no CI corner covers, the preamp's input pair at the top of the
       range is left with almost no drain-source voltage, so gain and output resistance collapse.
     - Medium: a crossing inside the specified ranges.
     - PMOS current sources now carry about 25 of each output's 40 uA, so the rppd load drops 0.3 V for a
       gain of 4.7. At ff, 85 C and 1.08 V the gain is 3.69, but a fully steered input pair is still 32 mV
       short of saturation. Still open.
     - Bench ``preamp`` at the fast corner with ``--at vdd=1.08`` (row ``preamp_low_supply``, pending).
   * - S3
     - One dummy unit at each end, one LSB out, cannot terminate averaging with R_L/R_avg near 2.7: the first
       transition moves inward by about 0.6 LSB, and the second by about 0.14 LSB, so the ladder trim cannot
       take the bend out.
     - High: INL.
     - Units 0 and 64 take taps three LSB beyond the ends (four overrange segments on each string), and the
       two end links of the averaging network are 15 percent longer than the others.
     - Bench ``array_ends``: worst of units 1, 2, 62 and 63 is 0.071 LSB from the centre unit at tt (row
       ``array_ends``, limit 0.1 LSB); with three LSB and equal links it was 0.109 LSB.
   * - S4
     - The encoder runs as RTL in the converter benches and draws nothing, so ``adc.power_mw`` and
       ``pd.current_ua`` leave it out.
     - Medium: the power row could pass while the macro misses it.
     - Both benches add the plan's estimate (1.0 mW converting, 1 uA in power-down) and print the
       transistor part and the estimate beside the total. The flow's own figures replace the estimate once
       the encoder goes through the flow.
     - Benches ``adc`` (``power_transistor_mw``, ``power_encoder_estimate_mw``, ``power_mw``) and ``pd``
       (``transistor_ua``, ``encoder_estimate_ua``, ``current_ua``).
