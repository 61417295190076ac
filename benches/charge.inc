* Full-scale charge

* q_fs moves the column line by 125 mV at tt (C_FD 32.1 fF, follower gain 0.851)
.param q_fs=4.727f
