* conv_choke: conv with a 100 nH choke in series with each IF source, so only the RF short returns the RF current
.include conv.sp
.param lif=100n
