* ==========================================================================
*  fundamental_diff.inc  I and Q products of RFOUTP - RFOUTN
* ==========================================================================
* The decks integrate these over whole cycles, and the fundamental's
* amplitude is 2 sqrt(I^2 + Q^2) / window. Needs .param ton and ftone.
Bi    qi 0 V = (v(RFOUTP) - v(RFOUTN))*sin(2*3.141592653589793*{ftone}*(time-{ton}))
Bq    qq 0 V = (v(RFOUTP) - v(RFOUTN))*cos(2*3.141592653589793*{ftone}*(time-{ton}))
