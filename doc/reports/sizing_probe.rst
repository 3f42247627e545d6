Transistor-level probe of the sized amplifier
=============================================

The sizing script predicts the amplifier's figures from gm/Id tables and a small-signal loop model (see the `amplifier notes <../amplifier.rst>`__). This study checks the prediction against the whole amplifier at transistor level before its schematic is drawn. It is a study, not a bench, and it runs outside CI.

Method
------

``benches/studies/irnmc_probe.tcl`` reads ``build/irnmc/sizes.tcl`` and writes one ngspice deck for each of the 21 corners, with every finger of every device as its own instance on the nets of the circuit table, Cm1 and Cm2 as the kit's MiM units, and CL = 20 pF. An ideal current source feeds ``ibias``. The output is servoed to ``inn`` through 1 GOhm and 1 F, and a unit AC source on ``inp`` gives the open-loop gain, which is the loop gain in unity-gain feedback. The deck prints the supply current at the operating point, the gain at 0.01 Hz, and every unity crossing up to 1 GHz with its phase. The least margin over the crossings is taken, as the specification's phase margin row asks. The ideal source and the servo keep the probe out of any signed-off block.

You can repeat the run from the top of the checkout after ``make``:

.. code-block:: console

   tclsh benches/studies/irnmc_probe.tcl

Results
-------

The figures below were printed at commit bd94098 (``_tr`` transistor level, ``_pr`` predicted by ``make sizes``):

.. code-block:: console

   corner         gain_tr  gain_pr   ugf_tr   ugf_pr    pm_tr    pm_pr  idd_tr  idd_pr
   tt               155.2    154.9    3.487    3.695     58.6     59.4   237.2   240.0
   tt_1v62_m40      154.9    156.8    3.811    4.259     60.5     60.0   228.8   240.0
   tt_1v62_125      152.3    151.0    2.934    3.015     58.6     60.2   238.4   240.0
   tt_1v80_m40      155.4    156.8    3.864    4.259     60.2     60.0   233.3   240.0
   tt_1v80_125      153.1    151.0    2.967    3.015     58.3     60.2   241.7   240.0
   ss_1v62_m40      155.5    156.8    3.272    3.713     63.1     62.1   227.7   240.0
   ss_1v62_125      153.6    151.1    2.522    2.628     61.1     62.1   237.4   240.0
   ss_1v80_m40      156.0    156.8    3.320    3.713     62.9     62.1   232.3   240.0
   ss_1v80_125      154.4    151.1    2.553    2.628     60.9     62.1   240.7   240.0
   ff_1v62_m40      154.2    156.8    4.467    4.911     57.2     57.3   229.9   240.0
   ff_1v62_125      150.3    150.9    3.441    3.482     55.3     57.8   239.5   240.0
   ff_1v80_m40      154.7    156.8    4.524    4.911     56.9     57.3   234.4   240.0
   ff_1v80_125      151.3    150.9    3.477    3.482     55.1     57.8   242.8   240.0
   sf_1v62_m40      155.0    156.5    3.805    4.295     61.8     61.1   227.7   240.0
   sf_1v62_125      151.9    151.0    2.934    3.034     59.6     61.0   237.7   240.0
   sf_1v80_m40      155.4    156.5    3.855    4.295     61.6     61.1   232.4   240.0
   sf_1v80_125      152.7    151.0    2.965    3.034     59.4     61.0   241.0   240.0
   fs_1v62_m40      154.9    157.1    3.808    4.212     58.8     58.5   229.8   240.0
   fs_1v62_125      152.1    151.0    2.945    2.992     57.2     59.2   239.5   240.0
   fs_1v80_m40      155.4    157.1    3.866    4.212     58.4     58.5   234.2   240.0
   fs_1v80_125      153.1    151.0    2.980    2.992     57.0     59.2   242.7   240.0

At every corner the probe found one unity crossing up to 1 GHz, and no second one. The prediction overstates the crossing by 9 to 14% at -40 C and by up to 6% at 27 and 125 C. It overstates the phase margin by up to 2.7 deg at 125 C and understates it by up to 1 deg at -40 C. The least transistor-level figures are 2.52 MHz at ss_1v62_125 and 55.1 deg at ff_1v80_125, against the specification's 2 MHz and 50 deg. The gain agrees within 3.5 dB and the supply current within 6%, the prediction being the higher at 16 of the 21 corners.

Cm2 at a quarter
----------------

The ``cm2_quarter`` fault cuts Cm2 from 10 units to 3. The same probe with that count, printed at the same commit by ``tclsh benches/studies/irnmc_probe.tcl 3``:

.. code-block:: console

   corner         gain_tr  gain_pr   ugf_tr   ugf_pr    pm_tr    pm_pr  idd_tr  idd_pr
   tt               155.2    154.9    3.425    3.624     71.2     72.4   237.2   240.0
   tt_1v62_m40      154.9    156.8    3.745    4.176     72.3     73.0   228.8   240.0
   tt_1v62_125      152.3    151.0    2.880    2.958     71.1     72.9   238.4   240.0
   tt_1v80_m40      155.4    156.8    3.797    4.176     72.2     73.0   233.3   240.0
   tt_1v80_125      153.1    151.0    2.913    2.958     71.0     72.9   241.7   240.0
   ss_1v62_m40      155.5    156.8    3.230    3.658     74.6     75.0   227.7   240.0
   ss_1v62_125      153.6    151.1    2.489    2.591     73.4     74.6   237.4   240.0
   ss_1v80_m40      156.0    156.8    3.278    3.658     74.5     75.0   232.3   240.0
   ss_1v80_125      154.4    151.1    2.519    2.591     73.3     74.6   240.7   240.0
   ff_1v62_m40      154.2    156.8    4.364    4.789     69.4     70.5   229.9   240.0
   ff_1v62_125      150.3    150.9    3.359    3.398     68.3     70.7   239.5   240.0
   ff_1v80_m40      154.7    156.8    4.422    4.789     69.2     70.5   234.4   240.0
   ff_1v80_125      151.3    150.9    3.395    3.398     68.2     70.7   242.8   240.0
   sf_1v62_m40      155.0    156.5    3.738    4.209     73.6     74.2   227.7   240.0
   sf_1v62_125      151.9    151.0    2.879    2.976     72.1     73.7   237.7   240.0
   sf_1v80_m40      155.4    156.5    3.787    4.209     73.5     74.2   232.4   240.0
   sf_1v80_125      152.7    151.0    2.911    2.976     72.0     73.7   241.0   240.0
   fs_1v62_m40      154.9    157.1    3.743    4.133     70.6     71.3   229.8   240.0
   fs_1v62_125      152.1    151.0    2.891    2.938     69.9     71.8   239.5   240.0
   fs_1v80_m40      155.4    157.1    3.799    4.133     70.5     71.3   234.2   240.0
   fs_1v80_125      153.1    151.0    2.927    2.938     69.7     71.8   242.7   240.0

Again every corner has one unity crossing up to 1 GHz. The phase margin rises to 68.2 to 74.6 deg, 11 to 13 deg above the clean amplifier's, as finding L3 of the design review expects, and the model follows it within 2.5 deg. With these sizes the fault can't fail the phase margin row, on the model or at transistor level.

Conclusion
----------

The sizing's loop model tracks the transistor-level amplifier closely enough to size by, with the crossing read somewhat high at the cold corners. Every binding row that the probe measures holds at every corner with the sizes of commit bd94098, and Cm2 at a quarter raises the phase margin rather than lowering it. The schematic's own ``dc`` and ``loop`` benches come with the schematic and replace this probe as the evidence.
