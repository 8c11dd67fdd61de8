# LEF that ends on a SITE keyword with no name
VERSION 5.7 ;

MACRO named_inv
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END named_inv

SITE
