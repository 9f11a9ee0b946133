# Netlists for the loop-opening tests

`extracted_style.spice` is written for the tests in the form of a Magic extraction of `lw_bitcell`
on SKY130, with a continuation line added, so that the tests can open a cell whose devices are not
in the schematic's order. It is not the output of an extraction.
