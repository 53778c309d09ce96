* Trim3 line held low
* An open or shorted trim line leaves the pin low whatever the code, so this
* comes after the bench and replaces its bit.
.param trim_b3=0
