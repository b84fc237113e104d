# Column power at the supplies that deliver it

## Seen
The power row read 10.24 uW at tt_1v20_27c in the CI run of c1aa7cc, within the 11 uW limit. With
every current counted at the supply that delivers it, the same cells draw 12.38 uW (scratch run of
the column on the cells of ef6a646, window of the trial before the ramp, 16 rows and the ramp's
trial): 9.21 uW from the 1.2 V supply and the references and 3.17 uW from the 3.3 V pixel supply.

## Cause
The column post-processor counted the pixel supply's current, which is the sink's, at vdd, and its
window held one trial for sixteen rows where operation has two. The sink's 3.2 uA flows for the
CDS window of every row, from the 3.3 V supply through the pixel's source follower.

## Fix of the figure
`scripts/column_post.py` now counts the pixel supply at 3.3 V and opens the power window one trial
before the first row, so that it holds 16 rows and two trials. It prints the total as power_uw,
the share of the 1.2 V supply and the references as power_1v2_uw and the pixel supply's share as
sink_power_3v3_uw.
