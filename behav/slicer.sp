* ==============================================================================
* slicer.sp: behavioural data slicer, master-slave on the rising clock
* ==============================================================================
.subckt slicer inp inn ckp ckn qp qn iref vcasc vcc vdd vss
riref  iref  vss  10k
xm     inp inn ckn ckp mp mn vcc vss bh_latch
xs     mp  mn  ckp ckn qp qn vcc vss bh_latch
.ends slicer
