# Couplings caught by the words an earlier march left

In the first run of the march bench, word-wide March C- caught 5 of the 8 in-word inversion couplings and 4 of the 16
in-word idempotent couplings, against the 2 and 2 that the elements can sensitise. Some first failures came at
operation 79, the read of word 7 in the second element. Each fault march then began on the words that the previous,
stopped march had left, such as 0x5555, and the first element's w0000 lowered the even bits while the odd ones held,
which is the change that the word elements are there to make.

Fix: the bench starts every fault march from unknown words, as after power-up, a quarter period after the start edge
(once the write that the edge took from the stopped march is over). The counts then came out at 2 of 8 and 2 of 16,
and every other class as before.
