Uses and corners
================

A use names the device-model section, the supply, the temperature and the kit Liberty that gives the header and each table's index values. The uses are defined in ``corners.toml``, and a user can add more in a file of their own with ``jetlvf char --corners FILE``.

.. list-table::
   :header-rows: 1

   * - Use
     - Models
     - VDD (V)
     - Temperature (C)
     - Header and index values from
     - Kit median judged
   * - typ
     - tt_mm
     - 1.80
     - 25
     - tt_025C_1v80
     - by sign-off, 10 % on extracted netlists
   * - hot125
     - ss_mm
     - 1.60
     - 125
     - ss_100C_1v60
     - no (``unlike_kit``)
   * - cold-40
     - ss_mm
     - 1.60
     - -40
     - ss_n40C_1v60
     - no (``unlike_kit``); ``compare`` at 20 % is not built yet

hot125 and cold-40 are the users' corners, and typ is where the library is proven against the kit. The kit's ss tables were made with the legacy corner models, which the combined models do not reproduce, so the sign-off configurations carry ``unlike_kit`` at the two ss uses with the measured reason from the locked limits.

Header
------

The header is read from the use's kit Liberty with liberty-parser and copied field by field: units, delay and slew thresholds, slew derate, the table templates, the normalized driver waveform and the voltage map. The library name, the ``operating_conditions`` group, ``default_operating_conditions``, ``nom_temperature`` and ``nom_voltage`` are all set from the use, so that no name of the kit's corner is left in the written file. The supply entries of the voltage map move to the use's VDD.

The kit's driver waveform must be a linear ramp, because the decks drive a linear ramp of slew / 0.6 (20 % to 80 % thresholds). ``kitlib.thresholds`` refuses a kit whose waveform is not.

Temperature range
-----------------

The device models are used from -40 C to 125 C. A use outside that span (150 C is the case the users asked about) is still characterised, but ``jetlvf char`` prints a warning, the library carries a comment that the corner is outside the models' range, and the first table of the report says so.
