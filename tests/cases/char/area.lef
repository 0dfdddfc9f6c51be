# ----------------------------------------------------------------------------
# area.lef    test case: a macro whose name begins another's
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO t_and2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SITE unithd ;
END t_and2_1

MACRO t_and2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SITE unithd ;
END t_and2

MACRO t_nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END t_nosize_1

END LIBRARY
