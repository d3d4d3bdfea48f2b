* Ideal CR-RC2 shaper of 0.5 us from out to shaped
ebuffer buffered 0 out 0 1
cdifferentiator buffered differentiated 1p
rdifferentiator differentiated 0 500k noisy=0
efirst first_driven 0 differentiated 0 1
rfirst first_driven first 500k noisy=0
cfirst first 0 1p
esecond second_driven 0 first 0 1
rsecond second_driven shaped 500k noisy=0
csecond shaped 0 1p
