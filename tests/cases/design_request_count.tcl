# ----------------------------------------------------------------------------
# design_request_count.tcl    A request repeated three times
# ----------------------------------------------------------------------------

cell   chain
corner tt 27

request MR  {device nmos  l 10  gmid 20  id 5e-8  vds 0.1  vsb 0  count 3}
request MS  {device nmos  l 10  gmid 20  id 5e-8  vds 0.1  vsb 0}
