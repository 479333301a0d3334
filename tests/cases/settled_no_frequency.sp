* settled start with no pwm frequency given: the stand-in must not run
* expect error
.param duty = 0.5
.include $ROOT/tests/cases/settled_stub.inc
.end
