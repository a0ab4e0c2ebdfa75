# Lock declared 3 % off frequency with a 32-cycle window

## What failed

In a draft of the cold sequence of `tests/test_filter_model.py` (model and RTL agreeing), a warm start in band 0 with the DCO about 100 MHz slow (3 %) passed three 32-cycle lock windows and declared lock. The tracking gear's own test lost lock 320 cycles later on its 256-cycle count, the acquisition declared lock again, and the second loss started a new band search.

## Cause

At 3 % the divided clock slips one cycle about every 32 reference cycles. The decisions then form runs of about 16 and balance over a 32-cycle window, so the sign-sum and run tests pass, and the window holds 31 divided edges, inside the ±1 of the count test. With the ±1 that sampling needs, a 32-cycle count sees errors from about 6 % on, and errors between about 3 and 6 % whose beat fits the window can pass all three tests.

## Fix

None in the acquisition test, which keeps the window of LOCK_CFG. The band search lands within about half a band step (0.2 %), so such an error needs a failed search or a stopped divider. The tracking test counts over 256 cycles, which sees errors above about 1 %, and its run limit of 64 catches the smaller errors whose beat outlasts it. A false lock is therefore lost within the first tracking window after the 64-cycle wait, and a second loss within 1 ms starts the search again.

A band that no fine code brings to 3.2 GHz is now kept from acquisition by its own count, which is read at the entry from the search and after every band move, and in acquisition the edge errors of all windows since the entry must add up to within one edge (`doc/failures/logic_false_lock_short_window.md`).
