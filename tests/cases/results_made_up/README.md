# Made-up sign-off run

Every file under this folder is made up for the tests of the results-table generator. The numbers
are not results of the filter and must not be quoted.

The run has two corners. The centre frequency is worst at ss_hot, the loss at tt, the tone gain
is held at tt alone, the loss under mismatch has two samples at tt, and the trim search row has no
value and stands on the pending list.
