# ----------------------------------------------------------------------------
# design_request_field_twice.tcl    A request that gives its length twice
# ----------------------------------------------------------------------------

cell   probe
corner tt 27

request M1  {device nmos  l 0.75  l 2  gmid 15  id 2.5e-6  vds 0.3  vsb 0}
