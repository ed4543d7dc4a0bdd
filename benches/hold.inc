* ==============================================================================
* hold.inc -- hold inductors for .op, .ac and .noise
* ==============================================================================
* 1 TH from PG and SG to the values that the search's last transient ended at
* (pgx, sgx): DC shorts, so an operating point finds that working point; open
* in AC. In the transients from rest (uic) their currents stay near zero.

Vpgx  PGX    0    {pgx}
Vsgx  SGX    0    {sgx}
Lpg   xw.pg  PGX  1e12
Lsg   xw.sg  SGX  1e12
