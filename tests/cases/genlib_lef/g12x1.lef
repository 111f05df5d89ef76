# Test input of tests/test_genlib.py, written here: the SIZE of g12x1.
VERSION 5.7 ;
MACRO g12x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 4.08 ;
END g12x1
END LIBRARY
