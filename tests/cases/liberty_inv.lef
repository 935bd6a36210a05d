# test fixture: the SIZE of pts_inv_std's LEF, other pins left out
VERSION 5.7 ;
MACRO pts_inv_std
  CLASS BLOCK ;
  FOREIGN pts_inv_std ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 6.900 ;
END pts_inv_std
END LIBRARY
