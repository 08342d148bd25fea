.SUBCKT ub_bytes A
* café
.ENDS
