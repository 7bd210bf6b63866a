# small datasheet

Text above the results.

<!-- results begin: written by scripts/datasheet.tcl, do not edit -->
Old text that the script replaces.
<!-- results end -->

Text below the results.
