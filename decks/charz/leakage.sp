meas tran ivdd avg i(vvpwr) from={{from}} to={{to}}
meas tran ivpb avg i(vvpb) from={{from}} to={{to}}
