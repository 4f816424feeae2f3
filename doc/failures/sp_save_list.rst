S-parameters dropped by a save list
===================================

The sp testbench first carried a save list for its operating-point nodes. ngspice then kept
only those nodes in the sp analysis and no S vectors, and the write failed. The sp testbench
has no save list.
