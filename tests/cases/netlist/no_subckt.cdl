* nothing but comments

* here
