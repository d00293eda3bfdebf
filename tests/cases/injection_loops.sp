Fully differential loop with a CMFB loop, both breaks at low impedance
* DIFFERENTIAL PATH
* one pole at 10 kHz in each half, 2000 V/V from the forward difference to each source
RINP o1p 0 2k
RINN o1n 0 2k
GDP ap 0 o1p o1n 1m
GDN an 0 o1n o1p 1m
RAP ap 0 1k
RAN an 0 1k
CAP ap 0 15.91549n
CAN an 0 15.91549n
EDP sp mp ap 0 1000
EDN sn mn an 0 1000
ECP mp 0 ctl 0 500
ECN mn 0 ctl 0 500
RSP sp o1p_pin 1k
RSN sn o1n_pin 1k
RLP o1p_pin 0 2k
RLN o1n_pin 0 2k

* SENSE AND CMFB PATH
RCP o1p_pin cms 2k
RCN o1n_pin cms 2k
RG cmg 0 4k
GC ctl 0 cmg 0 1m
RC ctl 0 1k
CC ctl 0 15.91549n

* BREAKS
VOUP1 o1p_pin o1p dc 0 ac 0.5
VOUN1 o1n_pin o1n dc 0 ac -0.5
IOUP1 0 o1p_pin dc 0 ac 0
IOUN1 0 o1n_pin dc 0 ac 0
VCMPROBE cmg cms dc 0 ac 1
ICMPROBE 0 cms dc 0 ac 0
.end
