Power attempts
==============

Row power: average power from VDD and VDDH, alternate checkerboard write and read at
100 MHz, typical corner, at most 1.5 mW.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Run
     - Figure
   * - 1
     - First cut: rwl_driver stacks of 40 um, RWL_EN chain ending in a 24 um inverter,
       replica strobe near half VDD
     - power bench, tt, schematic, ``signoff sim signoff/phegainram.toml power --corner tt``
     - 1.649 mW (VDD 1.595 mW, VDDH 0.054 mW, static under 1 uW)
   * - 2
     - One-shot strobe: a latch holds RWL_EN low from the replica trip to the precharge
       phase, so each read fires the wordline and the latches once, where the first cut
       fired them three times
     - power bench, tt, schematic, ``signoff sim signoff/phegainram.toml power --corner tt``
     - 0.888 mW (VDD 0.795 mW, VDDH 0.093 mW, static 0.9 uW), met
