* The channel's 4 pF on the column is drawn in colbias. Benches that drive the core without
* the sink put the same two units on their column from here.
.subckt column COL VSS
xccol1 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
xccol2 COL VSS cap_cmim w=36.5u l=36.5u   ; 2 pF
.ends column
