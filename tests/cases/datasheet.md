# Channel

<!-- begin specification rows -->
stale table
<!-- end specification rows -->

Text between.

<!-- begin project rows -->
<!-- end project rows -->
