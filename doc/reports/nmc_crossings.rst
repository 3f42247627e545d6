Unity crossings of a nested Miller loop
=======================================

In a nested Miller amplifier the loop gain can fall through unity, rise above it again on the complex pole pair of the second and third stages, and cross twice more. A phase margin read at the first crossing then says nothing about the last. This study shows that this happens once Cm2 is cut to a quarter, which is case S1 of the `design review <../design_review.rst>`__. It uses a small-signal model of ideal transconductors, not kemrak's amplifier, which is not built yet.

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Element
     - Value
   * - gm1, gm2, gm3
     - 100 uS, 37.5 uS, 1.5 mS
   * - Gain of each stage
     - 40 dB
   * - CL
     - 20 pF
   * - Cm1
     - 5.3 pF
   * - Load on the second-stage output
     - 0.6 pF
   * - Cm2
     - 1 pF, then 0.25 pF

The loop gain is read with the loop broken at the input. The same model is also closed in unity-gain feedback and stepped by 1 mV, and the peak-to-peak output is taken early and late in the response.

Results
-------

The figures below were printed by ngspice 45 from this run, which you can repeat from the top of the checkout:

.. code-block:: console

   ngspice -b benches/studies/nmc_crossings.sp

.. list-table::
   :header-rows: 1
   :widths: 12 24 24 20 20

   * - Cm2
     - Unity crossings (MHz)
     - Phase margin at each (deg)
     - Output swing, 1 to 5 us
     - Output swing, 15 to 20 us
   * - 1 pF
     - 3.44
     - 51.0
     - 0.3 uV
     - 0
   * - 0.25 pF
     - 3.66, 7.29, 9.34
     - 79.0, 48.2, -7.4
     - 9.6 mV
     - 19 V

With Cm2 at 1 pF the loop has one crossing, so the deck's measures of a second and a third crossing end with "out of interval" errors. Those errors are expected.

As a check of the model's scale, the crossing of 3.44 MHz with Cm2 at 1 pF lies 15% above the hand figure gm1/(2 pi Cm1) = 3.00 MHz.

Conclusion
----------

With Cm2 at a quarter, the loop gain falls through unity at 3.66 MHz with 79 deg of margin, rises above unity again on the complex pole pair, and crosses for the last time at 9.34 MHz with a negative margin. The closed loop grows without bound, yet a measure that reads only the first crossing would print 79 deg. The case holds. The ``loop`` and ``yield`` benches and the sizing script must therefore take the least margin over every unity crossing up to 1 GHz, and the crossing figure at the first one.
