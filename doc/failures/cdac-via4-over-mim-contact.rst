=====================================================
DAC top-plate vias broke Magic's MIM contact rules
=====================================================

1 Symptom
=========

The first drawn cdac failed Magic's DRC with 96 errors of "MiM cap contact
width < 0.32um (via3.1 + 2 * via3.4)", all under the two met5 top-plate
buses.

2 Cause
=======

Each via4 from a met4 column strap to a met5 bus was placed over a unit, on
top of the MIM contact that the kit's generator draws inside the unit cell.
Magic's MIM contact rules fail wherever another contact overlaps that
contact from the parent cell.

3 Fix
=====

The via4 landings are placed on the strap between two rows of units, clear
of every MIM contact. top_p runs between rows 4 and 5 and top_n between rows
2 and 3, so both buses stay 3.6 um from the array centre.
